integrator block, reset release and integration
.include ../../spice/tabrel_integrator.spice

.param ifar=20n

* SUPPLIES AND REFERENCES
vdd avdd 0 {vdd}
vvref vref_src 0 1.5
rvref vref_src vref 1k
cvref vref 0 1n
vvmid vmid_src 0 1.65
rvmid vmid_src vmid 1k
iib ib 0 0.4u                                          $ stands for tabrel_bias
rib ib 0 1g

* ELECTRODE
cdl we far 100p
rct we far 100meg
ifaradaic far we {ifar}
rs far ce 10k
vce ce 0 1.5                                           $ counter-electrode drive

* WE reset switch of tabrel_dac, bench stand-in (under 500 Ohm at every corner)
xtwn we rstwe vref 0 sg13_hv_nmos w=10u l=0.45u ng=4
xtwp we rstweb vref avdd sg13_hv_pmos w=20u l=0.4u ng=8
cdac we 0 30f                                          $ DAC switches on we

* SWITCH DRIVES
* Reset period from 0 to 500 ns, az closed for its last 250 ns. On release az opens,
* then rstwe and rstp, then int closes, 3 ns apart. az starts closed so that the
* operating point has a defined gate.
vaz az_src 0 pwl(0 {vdd} 2n {vdd} 3n 0 250n 0 251n {vdd} 500n {vdd} 501n 0)
vazb azb_src 0 pwl(0 0 2n 0 3n {vdd} 250n {vdd} 251n 0 500n 0 501n {vdd})
vrst rst_src 0 pwl(0 {vdd} 503n {vdd} 504n 0)
vrstb rstb_src 0 pwl(0 0 503n 0 504n {vdd})
vint int_src 0 pwl(0 0 505n 0 506n {vdd})
vintb intb_src 0 pwl(0 {vdd} 505n {vdd} 506n 0)
raz az_src az 100
razb azb_src azb 100
rrstp rst_src rstp 100
rrstpb rstb_src rstpb 100
rrstwe rst_src rstwe 100
rrstweb rstb_src rstweb 100
rint int_src int 100
rintb intb_src intb 100

* DEVICE UNDER TEST
xdut avdd 0 we vmid vout ib az azb rstp rstpb int intb tabrel_integrator
ccmp vout 0 20f                                        $ comparator input

.save v(vout) v(vmid) v(we) i(vdd)

.control
* zero input, release charge
alterparam ifar=0
reset
tran 2n 10.5u
meas tran vout_zero find v(vout) at=10.5u
meas tran vmid_zero find v(vmid) at=10.5u
meas tran vout_settle find v(vout) at=3.006u                $ 2.5 us after int closes
let vout_release_mv = 1e3*(vout_settle - vmid_zero)
let release_fc = 1e15*1p*(vout_zero - vmid_zero)
echo "vout_release_mv = $&vout_release_mv"
echo "release_fc = $&release_fc"

* 20 nA into we
alterparam ifar=20n
reset
tran 2n 20.5u
meas tran v_early find v(vout) at=15.5u
meas tran v_late find v(vout) at=20.5u
meas tran iavdd avg i(vdd) from=1.5u to=20.5u
let slope = (v_late - v_early)/5u
let ideal = -20n/1p
let slope_error_pct = 100*(slope/ideal - 1)
* the late ramp extrapolated back to the release, against the zero-input level
let intercept = v_late - slope*(20.5u - 506n)
let lag_us = 1e6*(intercept - tran1.vout_zero)/(-slope)
let iavdd_ua = -1e6*iavdd

echo "lag_us = $&lag_us"
echo "slope_error_pct = $&slope_error_pct"
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
