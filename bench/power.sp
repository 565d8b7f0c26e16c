Tabrel power: whole channel with its control as kit cells, G=1
.include rig.spice
.include ../build/control/tabrel_control.spice

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 1.5
vvmid vmid_source 0 1.65
vce ce 0 1.5

* CLOCK, RESET AND SETTINGS
vclk clk_source 0 pulse(0 {dvdd} 0 1n 1n 249n 500n)
xbclk clk clk_source dvdd 0 sg13g2_buf_2
vrst rst_source 0 pwl(0 0 2.1u 0 2.101u {dvdd})
rrst rst_source rst_n 100
vhi hi 0 {dvdd}
vlo lo 0 0
rhi hi setting_high 100
rlo lo setting_low 100

* CHANNEL AT 100 nA, OSR 16
xchannel avdd dvdd 0 we_channel vref_source vmid_source int_c rstwe_c rstp_c az_c up_c dn_c stb_c d_c over_c tabrel_rig
xelectrode_channel we_channel ce randles iin=100n

* CONTROL AS KIT CELLS
xcontrol clk rst_n
+ setting_low setting_low setting_low setting_low setting_low setting_low setting_low setting_low
+ setting_high setting_high setting_high setting_high setting_low setting_low setting_low setting_low
+ setting_low d_c over_c int_c rstwe_c rstp_c az_c up_c dn_c stb_c
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 ready ovr dvdd 0 tabrel_control


.save i(vavdd) i(vdvdd) v(avdd) v(dvdd) v(ready)

* The control as kit cells stopped with "timestep too small" on the clock net at the sign-off's
* charge tolerance once the drawn core was reduced, so this deck runs at the tighter one.
.option chgtol=1e-14

.control
tran 10n 12u
* the first whole conversion, 16 periods of 500 ns up to the edge two before its ready
meas tran ready_first when v(ready)=0.6 rise=1
let window_end = ready_first - 1u
let window_start = window_end - 8u
let analog_power = -i(vavdd)*v(avdd)
let logic_power = -i(vdvdd)*v(dvdd)
meas tran analog_w avg analog_power from=$&window_start to=$&window_end
meas tran logic_w avg logic_power from=$&window_start to=$&window_end
let analog_uw = analog_w*1e6
let logic_uw = logic_w*1e6
let total_uw = analog_uw + logic_uw
print analog_uw logic_uw total_uw
.endc
.end
