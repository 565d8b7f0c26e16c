* tabrel_comparator block testbench rig: supplies, references, and the bias chain loaded by
* the DAC and the integrator in their reset state, as in the channel. Included by the
* comparator testbenches, which add their input, strobes and load.
* SUPPLIES
* The bias chain has its own avdd so that the comparator current shows alone.
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
vab avddb 0 {vdd}

* REFERENCES
* vmidref, the source behind vmid, is the testbench's own.
vrefs vrefs 0 1.5
xref 0 iref vref vmid vrefs vmidref tabrel_references

* BIAS
* tabrel_bias feeds ib from vn of tabrel_dac. The DAC and the integrator sit in their
* reset state, auto-zero closed, and load the bias as in the channel.
vlo lo 0 0
vhi hi 0 {vdd}
rrst hi rstwe 100
rrstb lo rstweb 100
rup lo up 100
rupb hi upb 100
rdn lo dn 100
rdnb hi dnb 100
raz hi az 100
razb lo azb 100
rrp hi rstp 100
rrpb lo rstpb 100
rint lo int 100
rintb hi intb 100
rtp0 lo tp0 100
rtp1 lo tp1 100
rtp2 lo tp2 100
rtp3 lo tp3 100
rtp4 lo tp4 100
rtp5 hi tp5 100
rtn0 lo tn0 100
rtn1 lo tn1 100
rtn2 lo tn2 100
rtn3 lo tn3 100
rtn4 lo tn4 100
rtn5 hi tn5 100
xdac avddb 0 iref vn we vref up upb dn dnb rstwe rstweb
+ tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5 x vamp g az azb tabrel_dac
xbias avddb 0 vn ibamp ib iref tabrel_bias
xintegrator avddb 0 we vmid vamp ibamp x rstp rstpb int intb tabrel_integrator

