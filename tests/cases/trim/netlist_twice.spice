.subckt tabrel_dac avdd vss vref up dnb sp sn
X7 sp up vref avdd sg13_hv_pmos w=0.3u l=0.45u
X10 vref up sp avdd sg13_hv_pmos w=0.3u l=0.45u
X8 vref dnb sn vss sg13_hv_nmos w=0.3u l=0.45u
.ends
