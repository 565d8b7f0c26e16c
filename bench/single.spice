.include rig.spice

* SUPPLIES AND REFERENCES
* A deck sets another electrode potential after this line.
.param vref_level=1.5
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vvref vref_source 0 {vref_level}
vvmid vmid_source 0 1.65
vce ce 0 1.5
vclk clk 0 pulse(0 {dvdd} 0 1n 1n 249n 500n)

* CHANNEL
* The trim bench sets both codes after this line.
.param trim_plus=32 trim_minus=32
xchannel avdd dvdd 0 we vref_source vmid_source int_c rstwe_c rstp_c az_c up_c dn_c stb_c d_c over_c tabrel_rig
+ trimp={trim_plus} trimn={trim_minus}

* ELECTRODE, WITH ITS FARADAIC CURRENT IN THE DECK
.param electrode_cdl=100p electrode_rs=10k
cdl we solution {electrode_cdl}
rct we solution 100meg
rs solution ce {electrode_rs}

* CONTROL IN ICARUS, WITH ITS SETTINGS IN THE DECK
aadc [clk rst_n gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 osr7 osr6 osr5 osr4 osr3 osr2 osr1 osr0 shunt d_c over_c]
+ [dclk drst dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 do7 do6 do5 do4 do3 do2 do1 do0 dshunt dd dover] tologic
actl [dclk drst dg7 dg6 dg5 dg4 dg3 dg2 dg1 dg0 do7 do6 do5 do4 do3 do2 do1 do0 dshunt dd dover]
+ [pint prwe prp paz pup pdn pstb k7 k6 k5 k4 k3 k2 k1 k0 pready povr] control
adac [pint prwe prp paz pup pdn pstb] [int_c rstwe_c rstp_c az_c up_c dn_c stb_c] toanalog
aout [k7 k6 k5 k4 k3 k2 k1 k0 pready povr] [code7 code6 code5 code4 code3 code2 code1 code0 ready ovr] toanalog
.model tologic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank1.vvp"] delay=100p
.model toanalog dac_bridge out_low=0 out_high={dvdd} out_undef=0 input_load=1f t_rise=1n t_fall=1n
