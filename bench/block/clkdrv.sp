tabrel_clkdrv block testbench
.include ../../spice/tabrel_clkdrv.spice

* SUPPLIES
* avdd ramps first while dvdd stays off, then dvdd comes up at 6 us
va avdd 0 pwl(0 0 2u {vdd})
vd dvdd 0 pwl(0 0 6u 0 7u {dvdd})
vdb dvddbuf 0 pwl(0 0 6u 0 7u {dvdd})
vlb avddload 0 pwl(0 0 2u {vdd}) $ wells of the PMOS loads, kept out of the avdd reading

* INPUTS
* All inputs sit in the reset state until 9 us. The end-of-reset edge is at
* 9 us, the conversion-start edge at 10 us, az closes at 10.25 us and the
* reset ends again at 10.5 us. stb, up and dn run from 11 us to 13 us.
.param h={dvdd}
vint int_src 0 pwl(0 0 9u 0 9.001u {h} 10u {h} 10.001u 0 10.5u 0 10.501u {h})
vrw rstwe_src 0 pwl(0 0 9u 0 9.001u {h} 10u {h} 10.001u 0 10.5u 0 10.501u {h})
vrp rstp_src 0 pwl(0 0 9u 0 9.001u {h} 10u {h} 10.001u 0 10.5u 0 10.501u {h})
vaz az_src 0 pwl(0 0 9u 0 9.001u {h} 10.25u {h} 10.251u 0 10.5u 0 10.501u {h})
vup up_src 0 pwl(0 0 11u 0 11.001u {h} 11.5u {h} 11.501u 0 12u 0 12.001u {h} 12.5u {h} 12.501u 0)
vdn dn_src 0 pwl(0 0 11u 0 11.001u {h} 11.5u {h} 11.501u 0 12u 0 12.001u {h} 12.5u {h} 12.501u 0)
vstb stb_src 0 pwl(0 0 11.25u 0 11.251u {h} 11.5u {h} 11.501u 0 11.75u 0 11.751u {h} 12u {h} 12.001u 0
+ 12.25u 0 12.251u {h} 12.5u {h} 12.501u 0 12.75u 0 12.751u {h} 13u {h} 13.001u 0)
rint int_src int_s 100
rrw rstwe_src rstwe_s 100
rrp rstp_src rstp_s 100
raz az_src az_s 100
rup up_src up_s 100
rdn dn_src dn_s 100
rstb stb_src stb_s 100
xb1 int_i int_s dvddbuf 0 sg13g2_buf_2
xb2 rstwe_ni rstwe_s dvddbuf 0 sg13g2_buf_2
xb3 rstp_ni rstp_s dvddbuf 0 sg13g2_buf_2
xb4 az_ni az_s dvddbuf 0 sg13g2_buf_2
xb5 up_i up_s dvddbuf 0 sg13g2_buf_2
xb6 dn_i dn_s dvddbuf 0 sg13g2_buf_2
xb7 stb_i stb_s dvddbuf 0 sg13g2_buf_2

xdut avdd dvdd 0 int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb tabrel_clkdrv

* LOADS
* Each output drives copies of the switch gates that it drives in the channel, with their
* channels at the levels of the switched nets (vout and vmid 1.65 V, we and vref 1.5 V,
* amplifier gate at its 0.55 V trip point).
vlvmid lvmid 0 1.65
vlvref lvref 0 1.5
vlvtrip lvtrip 0 0.55

* integrator plate switches
xlint lvmid int lvmid 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlintb lvmid intb lvmid avddload sg13_hv_pmos w=2u l=0.4u ng=1
xlrp lvmid rstp lvmid 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlrpb lvmid rstpb lvmid avddload sg13_hv_pmos w=2u l=0.4u ng=1

* WE reset switch
xlrw lvref rstwe lvref 0 sg13_hv_nmos w=14u l=0.45u
xlrwb lvref rstweb lvref avddload sg13_hv_pmos w=36u l=0.4u

* auto-zero switch and dummy
xlaz lvtrip az lvtrip 0 sg13_hv_nmos w=0.48u l=0.45u ng=1
xlazb lvtrip azb lvtrip 0 sg13_hv_nmos w=0.31u l=0.45u ng=1

* DAC steering switches
xlupsh lvref up lvref avddload sg13_hv_pmos w=0.3u l=0.45u
xlupwe lvref upb lvref avddload sg13_hv_pmos w=0.3u l=0.45u
xldnwe lvref dn lvref 0 sg13_hv_nmos w=0.3u l=0.45u
xldnsh lvref dnb lvref 0 sg13_hv_nmos w=0.3u l=0.45u

* comparator foot, precharge and latch reset
xlfoot 0 stb 0 0 sg13_hv_nmos w=1u l=0.45u
xlpr1 avddload stb avddload avddload sg13_hv_pmos w=0.3u l=0.4u
xlpr2 avddload stb avddload avddload sg13_hv_pmos w=0.3u l=0.4u
xlno1 0 stbb 0 0 sg13_hv_nmos w=0.3u l=0.45u
xlno2 0 stbb 0 0 sg13_hv_nmos w=0.3u l=0.45u
xlnh1 0 stbb 0 0 sg13_hv_nmos w=0.3u l=0.45u
xlnh2 0 stbb 0 0 sg13_hv_nmos w=0.3u l=0.45u

.save v(avdd) v(dvdd) v(int_i) v(rstwe_ni) v(rstp_ni) v(az_ni) v(up_i) v(stb_i) v(dn_i)
+ v(int) v(intb) v(rstwe) v(rstweb) v(rstp) v(rstpb) v(az) v(azb) v(up) v(upb) v(dn) v(dnb) v(stb) v(stbb)
+ i(va) i(vd)
.control
tran 0.1n 13.5u 0 0.5n

meas tran vavdd find v(avdd) at=13u
meas tran vdvdd find v(dvdd) at=13u
let halfa = vavdd / 2
let halfd = vdvdd / 2

* levels with dvdd at 0
foreach node int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb
  meas tran lvl_$node find v($node) at=5.5u
end

* end-of-reset edge at 9 us
meas tran tin_end when v(az_ni)=$&halfd rise=1 td=8.9u
meas tran t_az_off when v(az)=$&halfa fall=1 td=8.9u
meas tran t_rw_off when v(rstwe)=$&halfa fall=1 td=8.9u
meas tran t_rp_off when v(rstp)=$&halfa fall=1 td=8.9u
meas tran t_int_on when v(int)=$&halfa rise=1 td=8.9u
let d_az_off_ns = (t_az_off - tin_end) * 1e9
let d_rst_off_ns = (max(t_rw_off, t_rp_off) - tin_end) * 1e9
let d_rst_off_first_ns = (min(t_rw_off, t_rp_off) - tin_end) * 1e9
let d_int_on_ns = (t_int_on - tin_end) * 1e9

* conversion-start edge at 10 us
meas tran tin_start when v(int_i)=$&halfd fall=1 td=9.9u
meas tran t_int_off when v(int)=$&halfa fall=1 td=9.9u
meas tran t_rw_on when v(rstwe)=$&halfa rise=1 td=9.9u
meas tran t_rp_on when v(rstp)=$&halfa rise=1 td=9.9u
let d_int_off_ns = (t_int_off - tin_start) * 1e9
let d_rst_on_ns = (min(t_rw_on, t_rp_on) - tin_start) * 1e9
let d_rst_on_last_ns = (max(t_rw_on, t_rp_on) - tin_start) * 1e9

print d_int_off_ns d_rst_on_ns d_az_off_ns d_rst_off_ns d_int_on_ns
let margin_start_ns = d_rst_on_ns - d_int_off_ns
let margin_az_rst_ns = d_rst_off_first_ns - d_az_off_ns
let margin_rst_int_ns = d_int_on_ns - (t_rw_off - tin_end) * 1e9
let margin_int_plate_ns = (t_rp_off - tin_end) * 1e9 - d_int_on_ns
print margin_start_ns margin_az_rst_ns margin_rst_int_ns margin_int_plate_ns

* settling to 90 percent of the swing, slowest of the sequenced outputs
let lo = 0.1 * vavdd
let hi = 0.9 * vavdd
meas tran s1 when v(az)=$&lo fall=1 td=8.9u
meas tran s2 when v(rstwe)=$&lo fall=1 td=8.9u
meas tran s3 when v(rstp)=$&lo fall=1 td=8.9u
meas tran s4 when v(int)=$&hi rise=1 td=8.9u
meas tran s5 when v(int)=$&lo fall=1 td=9.9u
meas tran s6 when v(rstwe)=$&hi rise=1 td=9.9u
meas tran s7 when v(rstp)=$&hi rise=1 td=9.9u
let settle_ns = max(max(max(s1, s2), s3) - tin_end, max(max(s5, s6), s7) - tin_start)
let settle_ns = max(settle_ns, s4 - tin_end) * 1e9
print settle_ns

* true and complement crossing skew
meas tran tr_up when v(up)=$&halfa rise=1 td=10.9u
meas tran trb_up when v(upb)=$&halfa fall=1 td=10.9u
meas tran tf_up when v(up)=$&halfa fall=1 td=10.9u
meas tran tfb_up when v(upb)=$&halfa rise=1 td=10.9u
let skew_up_ns = max(abs(tr_up - trb_up), abs(tf_up - tfb_up)) * 1e9
meas tran tr_dn when v(dn)=$&halfa rise=1 td=10.9u
meas tran trb_dn when v(dnb)=$&halfa fall=1 td=10.9u
meas tran tf_dn when v(dn)=$&halfa fall=1 td=10.9u
meas tran tfb_dn when v(dnb)=$&halfa rise=1 td=10.9u
let skew_dn_ns = max(abs(tr_dn - trb_dn), abs(tf_dn - tfb_dn)) * 1e9
meas tran tr_stb when v(stb)=$&halfa rise=1 td=10.9u
meas tran trb_stb when v(stbb)=$&halfa fall=1 td=10.9u
meas tran tf_stb when v(stb)=$&halfa fall=1 td=10.9u
meas tran tfb_stb when v(stbb)=$&halfa rise=1 td=10.9u
let skew_stb_ns = max(abs(tr_stb - trb_stb), abs(tf_stb - tfb_stb)) * 1e9
print skew_up_ns skew_dn_ns skew_stb_ns

* average currents, 2 us of stb, up and dn activity plus one conversion's edges over 32 us
meas tran qa_act integ i(va) from=11u to=13u
meas tran qd_act integ i(vd) from=11u to=13u
meas tran qa_conv integ i(va) from=8.9u to=10.9u
meas tran qd_conv integ i(vd) from=8.9u to=10.9u
meas tran qa_idle integ i(va) from=8.5u to=8.9u
meas tran qd_idle integ i(vd) from=8.5u to=8.9u
let ia_idle = -qa_idle / 0.4u
let id_idle = -qd_idle / 0.4u
let iavdd_ua = (-qa_act / 2u + (-qa_conv - 2u * ia_idle) / 32u) * 1e6
let idvdd_ua = (-qd_act / 2u + (-qd_conv - 2u * id_idle) / 32u) * 1e6
let idle_avdd_na = ia_idle * 1e9
let idle_dvdd_na = id_idle * 1e9
let power_uw = iavdd_ua * vavdd + idvdd_ua * vdvdd
print iavdd_ua idvdd_ua idle_avdd_na idle_dvdd_na power_uw
.endc
.end
