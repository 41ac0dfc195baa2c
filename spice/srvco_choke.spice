* ----------------------------------------------------------------------
* srvco_choke.spice  lumped tail choke, one a side
* ----------------------------------------------------------------------
* 0.5 nH from a tail's drain to its follower's emitter, off the drawn core.
* DC resistance 0.3 ohm (14 mV at 45 mA, counted in the slow_cold headroom).
* RF loss for Q = 10 at 10 GHz as a parallel resistor: 10 * 2*pi*10G*0.5n.
.subckt srvco_choke drain emitter
L1 drain n1 0.5n
R1 n1 emitter 0.3
R2 drain emitter 314
.ends srvco_choke
