* ----------------------------------------------------------------------
* srvco.spice  top level of the series-resonance VCO macro
* ----------------------------------------------------------------------
.subckt srvco VCC VSS IREF EN VTUNE B1 B0 OUTP OUTN

* bias and core
xbias VCC VSS IREF EN VB VTAIL VVAR PRESET srvco_bias
xcore VCC VSS VB VTAIL E1 E2 D1 D2 srvco_core

* tail chokes: lumped like the tank inductor, off the core
xch1  D1 E1 srvco_choke
xch2  D2 E2 srvco_choke

* start kick: the preset's falling edge steps the tail drains apart
xkick VCC VSS PRESET D1 D2 srvco_kick

* tank: lumped inductor off the core, bank and varactor across X-Y
xind  E1 X E2 Y srvco_ind
xbank VCC VSS X Y B1 B0 VVAR PRESET srvco_bank
xvar  VSS X Y VTUNE srvco_var

* output buffer
xbuf  VCC VSS X Y VTAIL OUTP OUTN srvco_buf

* estimated wire loads between blocks
xwx   X     VSS cparasitic c=15f
xwy   Y     VSS cparasitic c=15f
xwt   VTAIL VSS cparasitic c=50f
xwb   VB    VSS cparasitic c=20f
.ends srvco
