Title line
.include parts.spice
.include tabrel_dac.spice
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bank1.vvp"]
.end
