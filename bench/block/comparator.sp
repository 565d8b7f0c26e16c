tabrel_comparator block testbench
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../references.spice
.include comparator_rig.spice

* MID-RAIL REFERENCE
vmidsrc vmidref 0 pwl(0 1.65 4.5u 1.65 4.51u 1.55 5.5u 1.55 5.51u 1.75)

* INPUT
* vin is vmidref plus a step per period, changed in the reset phase
voff vin_source vmidref pwl(0 -0.75
+ 0.55u -0.75 0.56u 0.5m
+ 1.05u 0.5m 1.06u -0.5m
+ 1.55u -0.5m 1.56u 0.75
+ 2.05u 0.75 2.06u -0.5m
+ 2.55u -0.5m 2.56u 0.5m
+ 3.05u 0.5m 3.06u -0.5m
+ 3.55u -0.5m 3.56u -0.5m
+ 4.05u -0.5m 4.06u 0.5m
+ 4.55u 0.5m 4.56u -0.5m
+ 5.05u -0.5m 5.06u 0.5m
+ 5.55u 0.5m 5.56u -0.5m
+ 6.05u -0.5m 6.06u 0.5m)
* vin reaches the comparator through 1 kohm, as the references do, not from the ideal source
rvin vin_source vin 1k

* STROBE
vstb stbs 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
vstbb stbbs 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
rstb stbs stb 100
rstbb stbbs stbb 100

xdut avdd dvdd 0 vin vmid ib stb stbb d tabrel_comparator

* LOAD
xload dout d dvdd 0 sg13g2_buf_1

.save v(d) v(stb) v(avdd) v(dvdd) i(voff) i(va) i(vd)
.control
tran 0.2n 6.5u
meas tran vavdd find v(avdd) at=1u
meas tran vdvdd find v(dvdd) at=1u
let halfa = vavdd / 2
let halfd = vdvdd / 2

* decisions, sampled 5 ns before the next strobe edge
let k = 0
let expect = vector(13)
compose expect values 1 0 1 0 1 0 1 1 0 1 0 1 0
let errors = 0
while k < 13
  let tsample = k * 500n + 495n
  meas tran dtmp find v(d) at=$&tsample
  let dec = dtmp gt halfd
  echo "dec_$&k = $&dec"
  if dec ne expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* decision delay, stb rising to d crossing half of dvdd, on every change of d
let delay_ns = 0
foreach k 1 2 4 5 9 10 11 12
  let tstart = $k * 500n + 240n
  meas tran tstb when v(stb)=$&halfa rise=1 td=$&tstart
  meas tran tdec when v(d)=$&halfd cross=1 td=$&tstart
  let dly = (tdec - tstb) * 1e9
  echo "delay_$k = $&dly"
  if dly gt delay_ns
    let delay_ns = dly
  end
end
print delay_ns

* kickback into vin over a whole period with vin held, and its largest excursion
meas tran qnet integ i(voff) from=3.6u to=4.04u
meas tran qrise integ i(voff) from=3.7u to=3.9u
let kickback_net_fc = qnet * 1e15
let kickback_rise_fc = qrise * 1e15
print kickback_net_fc kickback_rise_fc

* supply currents averaged over four periods
meas tran qa integ i(va) from=1.5u to=3.5u
meas tran qd integ i(vd) from=1.5u to=3.5u
let iavdd_ua = -qa / 2u * 1e6
let idvdd_ua = -qd / 2u * 1e6
let power_uw = iavdd_ua * vavdd + idvdd_ua * vdvdd
print iavdd_ua idvdd_ua power_uw
.endc
.end
