* INPUT STEPS AT READY
* Each rise of the control's ready shifts a one into a register, and the Faradaic current
* takes the deck's next input (input_0 to input_3).
ahigh one pullup
astep1 one pready null null step1 null stepff
astep2 step1 pready null null step2 null stepff
astep3 step2 pready null null step3 null stepff
astepa [step1 step2 step3] [stepped1 stepped2 stepped3] toanalog
bfaradaic solution we i = {input_0} + ({input_1} - {input_0})*v(stepped1)/{dvdd}
+ + ({input_2} - {input_1})*v(stepped2)/{dvdd} + ({input_3} - {input_2})*v(stepped3)/{dvdd}
.model pullup d_pullup
.model stepff d_dff clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p
