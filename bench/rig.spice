.include ../spice/tabrel_channel.spice

* RANDLES ELECTRODE
* Positive iin flows out of the electrode into we.
.subckt randles we ce params: iin=0
cdl we solution 100p
rct we solution 100meg
ifaradaic solution we dc {iin}
rs solution ce 10k
.ends randles

.subckt tabrel_rig avdd dvdd vss we vref_source vmid_source
+ int_c rstwe_c rstp_c az_c up_c dn_c stb_c d_c over_c
+ params: trimp=32 trimn=32 iref_steady=1 iref_start=1u

* REFERENCES
rvref vref_source vref 1k
cvref vref vss 1n
rvmid vmid_source vmid 1k
* The chip reference is a cascoded PMOS mirror on its own supply. Its output resistance sits
* across the source, so the macro gets all of Iref plus (vdd - v(iref))/50G, about 40 pA.
viref_supply iref_supply vss {vdd}
iiref iref_supply iref dc {200n*iref_steady}
iiramp iref_supply iref pwl(0 0 {iref_start} 0 {iref_start+10u} {200n*(1-iref_steady)})
riref iref_supply iref 50g

* FUSE BANK
vtp0 tps0 vss {vdd*(floor(trimp/1)-2*floor(trimp/2))}
vtp1 tps1 vss {vdd*(floor(trimp/2)-2*floor(trimp/4))}
vtp2 tps2 vss {vdd*(floor(trimp/4)-2*floor(trimp/8))}
vtp3 tps3 vss {vdd*(floor(trimp/8)-2*floor(trimp/16))}
vtp4 tps4 vss {vdd*(floor(trimp/16)-2*floor(trimp/32))}
vtp5 tps5 vss {vdd*(floor(trimp/32)-2*floor(trimp/64))}
vtn0 tns0 vss {vdd*(floor(trimn/1)-2*floor(trimn/2))}
vtn1 tns1 vss {vdd*(floor(trimn/2)-2*floor(trimn/4))}
vtn2 tns2 vss {vdd*(floor(trimn/4)-2*floor(trimn/8))}
vtn3 tns3 vss {vdd*(floor(trimn/8)-2*floor(trimn/16))}
vtn4 tns4 vss {vdd*(floor(trimn/16)-2*floor(trimn/32))}
vtn5 tns5 vss {vdd*(floor(trimn/32)-2*floor(trimn/64))}
rtp0 tps0 tp0 100
rtp1 tps1 tp1 100
rtp2 tps2 tp2 100
rtp3 tps3 tp3 100
rtp4 tps4 tp4 100
rtp5 tps5 tp5 100
rtn0 tns0 tn0 100
rtn1 tns1 tn1 100
rtn2 tns2 tn2 100
rtn3 tns3 tn3 100
rtn4 tns4 tn4 100
rtn5 tns5 tn5 100

* CONTROL OUTPUT BUFFERS
xbint int_i int_c dvdd vss sg13g2_buf_2
xbrstwe rstwe_ni rstwe_c dvdd vss sg13g2_buf_2
xbrstp rstp_ni rstp_c dvdd vss sg13g2_buf_2
xbaz az_ni az_c dvdd vss sg13g2_buf_2
xbup up_i up_c dvdd vss sg13g2_buf_2
xbdn dn_i dn_c dvdd vss sg13g2_buf_2
xbstb stb_i stb_c dvdd vss sg13g2_buf_2

* CHANNEL
xdut avdd dvdd vss we vref vmid iref tp0 tp1 tp2 tp3 tp4 tp5 tn0 tn1 tn2 tn3 tn4 tn5
+ int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i d over tabrel_channel

* DECISION AND WINDOW INTO THE CONTROL
xbd d_c d dvdd vss sg13g2_buf_1
xbover over_c over dvdd vss sg13g2_buf_1
.ends tabrel_rig
