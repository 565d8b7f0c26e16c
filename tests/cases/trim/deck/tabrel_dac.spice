.subckt tabrel_dac a b
.ends
