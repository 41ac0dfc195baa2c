srvco_bank bench
* ----------------------------------------------------------------------
* bank.sp  band bank capacitance, loss and oxide stress
* ----------------------------------------------------------------------

* One bank a code, each on its own supply so idle current is per code.
* X and Y carry 0.3 V DC, a 1 V differential .ac drive and, after 1 ns,
* +-0.8 V in antiphase at 10 GHz.

.param fosc  = 10g
.param swing = 0.8
.param vrest = 0.3
.param start = 1n

* VVAR from the bias cell's plate reference, about 12 kohm of source
vvar   vvarsrc 0 0.6
rvvar  vvarsrc vvar 12k

* ---- code 00 ---------------------------------------------------------
vcc00  vcc00  0  {vdd}
vb1s00 b1s00  0  0
vb0s00 b0s00  0  0
rb1_00 b1s00  b1_00  1k
rb0_00 b0s00  b0_00  1k
vx00   xs00   0  dc {vrest} ac  0.5 sin({vrest} {swing}  {fosc} {start})
vy00   ys00   0  dc {vrest} ac -0.5 sin({vrest} {-swing} {fosc} {start})
rx00   xs00   x00  0.1
ry00   ys00   y00  0.1
xbank00 vcc00 0 x00 y00 b1_00 b0_00 vvar 0 srvco_bank

* ---- code 01 ---------------------------------------------------------
vcc01  vcc01  0  {vdd}
vb1s01 b1s01  0  0
vb0s01 b0s01  0  {vdd}
rb1_01 b1s01  b1_01  1k
rb0_01 b0s01  b0_01  1k
vx01   xs01   0  dc {vrest} ac  0.5 sin({vrest} {swing}  {fosc} {start})
vy01   ys01   0  dc {vrest} ac -0.5 sin({vrest} {-swing} {fosc} {start})
rx01   xs01   x01  0.1
ry01   ys01   y01  0.1
xbank01 vcc01 0 x01 y01 b1_01 b0_01 vvar 0 srvco_bank

* ---- code 10 ---------------------------------------------------------
vcc10  vcc10  0  {vdd}
vb1s10 b1s10  0  {vdd}
vb0s10 b0s10  0  0
rb1_10 b1s10  b1_10  1k
rb0_10 b0s10  b0_10  1k
vx10   xs10   0  dc {vrest} ac  0.5 sin({vrest} {swing}  {fosc} {start})
vy10   ys10   0  dc {vrest} ac -0.5 sin({vrest} {-swing} {fosc} {start})
rx10   xs10   x10  0.1
ry10   ys10   y10  0.1
xbank10 vcc10 0 x10 y10 b1_10 b0_10 vvar 0 srvco_bank

* ---- code 11 ---------------------------------------------------------
vcc11  vcc11  0  {vdd}
vb1s11 b1s11  0  {vdd}
vb0s11 b0s11  0  {vdd}
rb1_11 b1s11  b1_11  1k
rb0_11 b0s11  b0_11  1k
vx11   xs11   0  dc {vrest} ac  0.5 sin({vrest} {swing}  {fosc} {start})
vy11   ys11   0  dc {vrest} ac -0.5 sin({vrest} {-swing} {fosc} {start})
rx11   xs11   x11  0.1
ry11   ys11   y11  0.1
xbank11 vcc11 0 x11 y11 b1_11 b0_11 vvar 0 srvco_bank

.save v(x00) v(y00) v(x01) v(y01) v(x10) v(y10) v(x11) v(y11)
.save i(vx00) i(vx01) i(vx10) i(vx11) i(vcc00) i(vcc01) i(vcc10) i(vcc11)
.save v(vcc00) v(vcc01) v(vcc10) v(vcc11)
.save v(b1_00) v(b0_00) v(b1_01) v(b0_01) v(b1_10) v(b0_10) v(b1_11) v(b0_11)
.save v(xbank00.plate_x1) v(xbank00.plate_y1) v(xbank00.plate_x0) v(xbank00.plate_y0)
.save v(xbank01.plate_x1) v(xbank01.plate_y1) v(xbank01.plate_x0) v(xbank01.plate_y0)
.save v(xbank10.plate_x1) v(xbank10.plate_y1) v(xbank10.plate_x0) v(xbank10.plate_y0)
.save v(xbank11.plate_x1) v(xbank11.plate_y1) v(xbank11.plate_x0) v(xbank11.plate_y0)
.save v(xbank00.gate1) v(xbank00.gate0) v(xbank00.b1_bar) v(xbank00.b0_bar)
.save v(xbank01.gate1) v(xbank01.gate0) v(xbank01.b1_bar) v(xbank01.b0_bar)
.save v(xbank10.gate1) v(xbank10.gate0) v(xbank10.b1_bar) v(xbank10.b0_bar)
.save v(xbank11.gate1) v(xbank11.gate0) v(xbank11.b1_bar) v(xbank11.b0_bar)

.control
set num_threads=1

* ---- capacitance and loss at 10 GHz ----------------------------------
ac lin 1 10g 10g
let w = 2*pi*10e9
let y00 = -i(vx00)/(v(x00)-v(y00))
let y01 = -i(vx01)/(v(x01)-v(y01))
let y10 = -i(vx10)/(v(x10)-v(y10))
let y11 = -i(vx11)/(v(x11)-v(y11))
let c00 = 1e15*imag(y00)/w
let c01 = 1e15*imag(y01)/w
let c10 = 1e15*imag(y10)/w
let c11 = 1e15*imag(y11)/w
let r00 = real(1/y00)
let r11 = real(1/y11)
let step0 = c01 - c00
let step1 = c10 - c00
echo "c_code00_ff = $&c00"
echo "c_code01_ff = $&c01"
echo "c_code10_ff = $&c10"
echo "c_code11_ff = $&c11"
echo "step_b0_ff = $&step0"
echo "step_b1_ff = $&step1"
echo "r_code11_ohm = $&r11"
echo "r_code00_ohm = $&r00"

* ---- oxide stress at +-0.8 V -----------------------------------------
tran 2p 3n
define larger(p, q) (p + q + abs(p - q))/2
* every thin-oxide MOS of one bit: gate to drain, source, bulk and drain-source
* A plate hold's drain-source voltage is its plate voltage.
define bitstress(vcc, b, bar, g, px, py) larger(larger(larger(larger(abs(g - px), abs(g - py)), larger(abs(px - py), abs(g))), larger(abs(px), abs(py))), larger(larger(abs(bar - g), abs(vcc - g)), larger(larger(abs(b - bar), abs(vcc - bar)), larger(abs(vcc - b), larger(abs(bar), abs(b))))))
let s00 = larger(bitstress(v(vcc00), v(b1_00), v(xbank00.b1_bar), v(xbank00.gate1), v(xbank00.plate_x1), v(xbank00.plate_y1)), bitstress(v(vcc00), v(b0_00), v(xbank00.b0_bar), v(xbank00.gate0), v(xbank00.plate_x0), v(xbank00.plate_y0)))
let s01 = larger(bitstress(v(vcc01), v(b1_01), v(xbank01.b1_bar), v(xbank01.gate1), v(xbank01.plate_x1), v(xbank01.plate_y1)), bitstress(v(vcc01), v(b0_01), v(xbank01.b0_bar), v(xbank01.gate0), v(xbank01.plate_x0), v(xbank01.plate_y0)))
let s10 = larger(bitstress(v(vcc10), v(b1_10), v(xbank10.b1_bar), v(xbank10.gate1), v(xbank10.plate_x1), v(xbank10.plate_y1)), bitstress(v(vcc10), v(b0_10), v(xbank10.b0_bar), v(xbank10.gate0), v(xbank10.plate_x0), v(xbank10.plate_y0)))
let s11 = larger(bitstress(v(vcc11), v(b1_11), v(xbank11.b1_bar), v(xbank11.gate1), v(xbank11.plate_x1), v(xbank11.plate_y1)), bitstress(v(vcc11), v(b0_11), v(xbank11.b0_bar), v(xbank11.gate0), v(xbank11.plate_x0), v(xbank11.plate_y0)))
let vox = larger(larger(vecmax(s00), vecmax(s01)), larger(vecmax(s10), vecmax(s11)))
echo "vox_max_v = $&vox"

* ---- idle supply current, before the swing starts --------------------
tran 10p 0.9n
let last = length(time) - 1
let idle = 1e6*larger(larger(-i(vcc00)[last], -i(vcc01)[last]), larger(-i(vcc10)[last], -i(vcc11)[last]))
echo "i_idle_ua = $&idle"

* ---- on plates at code 11, lifted by the switches' gate current ------
let onplate = 1e3*larger(larger(abs(v(xbank11.plate_x1)[last]), abs(v(xbank11.plate_y1)[last])), larger(abs(v(xbank11.plate_x0)[last]), abs(v(xbank11.plate_y0)[last])))
echo "v_on_plate_mv = $&onplate"
.endc

.end
