.include tabrel_integrator.spice
.include tabrel_comparator.spice
.include tabrel_dac.spice
.include tabrel_bias.spice
.include tabrel_clkdrv.spice
.include tabrel_window.spice

.subckt tabrel_channel avdd dvdd vss we vref vmid iref
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i d over

* SWITCH DRIVERS
xclkdrv avdd dvdd vss int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i
+ int intb rstwe_drive rstweb_drive rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* INTEGRATOR AND COMPARATOR
xintegrator avdd vss we vmid vout ibamp x rstp rstpb int intb tabrel_integrator
xcomparator avdd dvdd vss vout vmid ibcmp stb stbb d tabrel_comparator

* DAC AND BIAS
xdac avdd vss iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vout g az azb tabrel_dac
* the iref pin is the DAC's cascode gate, so the bias's cascodes take it too
xbias avdd vss vn ibamp ibcmp iref tabrel_bias

* OVERLOAD WINDOW
* Placed last, so that a mismatch sample draws every other block as before.
* The window's clamp latch sits between the clock driver and the WE reset switch.
xwindow avdd dvdd vss vout vmid vn iref int over rstwe_drive rstweb_drive rstwe rstweb tabrel_window

* WIRES BETWEEN BLOCKS
cw_we we vss 15f $ wire, DAC core to integrator caps
cw_vout vout vss 10f $ wire, integrator to comparator
cw_bias ibamp vss 10f $ wire
cw_over over vss 5f $ wire, window to the control
.ends tabrel_channel
