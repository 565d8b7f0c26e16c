* LEVEL SHIFTER
* out follows a, outb is its complement. While k is high (dvdd absent) node t is
* pulled low, which is the state for a = 0.
.subckt tabrel_clkdrv_shift avdd dvdd vss a k out outb
xmlp ab a dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ lv inverter for the complement input
xmln ab a vss vss sg13_lv_nmos w=0.15u l=0.13u $ lv inverter, half the PMOS width

xmna f a vss vss sg13_hv_nmos w=0.8u l=0.45u $ pull-down, wins against the long-L PMOS at 1.08 V
xmnb t ab vss vss sg13_hv_nmos w=0.8u l=0.45u $ matches xmna
xmpt t f avdd avdd sg13_hv_pmos w=0.22u l=1.2u $ long L so that a 1.08 V gate wins at ss_cold
xmpf f t avdd avdd sg13_hv_pmos w=0.22u l=1.2u $ matches xmpt
xmnz t k vss vss sg13_hv_nmos w=0.3u l=0.45u $ avdd-side pull to the input-0 state

xmpo out f avdd avdd sg13_hv_pmos w=1.2u l=0.4u $ output PMOS, twice the NMOS width
xmno out f vss vss sg13_hv_nmos w=0.6u l=0.45u $ output NMOS, sized for the switch gates
xmpob outb t avdd avdd sg13_hv_pmos w=1.2u l=0.4u $ matches xmpo
xmnob outb t vss vss sg13_hv_nmos w=0.6u l=0.45u $ matches xmno
.ends tabrel_clkdrv_shift

* DELAY CELL
.subckt tabrel_clkdrv_delay a y dvdd vss
xmp1 m a dvdd dvdd sg13_lv_pmos w=0.15u l=4u $ starved stage sets the step
xmn1 m a vss vss sg13_lv_nmos w=0.15u l=4u $ starved stage, matches xmp1
xmc m vss vss vss sg13_hv_nmos w=3u l=3u $ thick-oxide gate as load, free of gate leakage
xmp2 mb m dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ restoring inverter
xmn2 mb m vss vss sg13_lv_nmos w=0.15u l=0.13u $ restoring inverter
xmp3 n mb dvdd dvdd sg13_lv_pmos w=0.15u l=4u $ second starved stage
xmn3 n mb vss vss sg13_lv_nmos w=0.15u l=4u $ second starved stage
xmc2 n vss vss vss sg13_hv_nmos w=3u l=3u $ thick-oxide gate as load
xmp4 y n dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ output inverter
xmn4 y n vss vss sg13_lv_nmos w=0.15u l=0.13u $ output inverter
.ends tabrel_clkdrv_delay

.subckt tabrel_clkdrv avdd dvdd vss int_i rstwe_ni rstp_ni az_ni up_i dn_i stb_i int intb rstwe rstweb rstp rstpb az azb up upb dn dnb stb stbb

* DVDD DETECTOR
* kn is lifted by a diode stack of 0.1 to 0.5 nA and pulled down while dvdd is
* present. The stack is the only standing current of the block. Once kn passes
* the trip point, the weak feedback device takes it to avdd.
xmd kn dvdd vss vss sg13_hv_nmos w=1u l=0.45u $ pulls kn low while dvdd is present
xms1 kn kn s1 avdd sg13_hv_pmos w=0.15u l=4u $ diode stack, sub-nA standing current
xms2 s1 s1 s2 avdd sg13_hv_pmos w=0.15u l=4u $ diode stack
xms3 s2 s2 s3 avdd sg13_hv_pmos w=0.15u l=4u $ diode stack
xms4 s3 s3 s4 avdd sg13_hv_pmos w=0.15u l=4u $ diode stack
xms5 s4 s4 avdd avdd sg13_hv_pmos w=0.15u l=4u $ diode stack
xmfb kn kb avdd avdd sg13_hv_pmos w=0.15u l=4u $ weak feedback, takes kn to avdd
xmk1p kb kn avdd avdd sg13_hv_pmos w=0.15u l=2u $ low trip point, below the stack's level at 3.0 V
xmk1n kb kn vss vss sg13_hv_nmos w=1u l=0.45u $ wide NMOS for the low trip point
xmk2p k kb avdd avdd sg13_hv_pmos w=0.3u l=0.4u $ buffer for k
xmk2n k kb vss vss sg13_hv_nmos w=0.3u l=0.45u $ buffer for k

* BREAK-BEFORE-MAKE DELAYS
* rstwe follows its input one cell late on both edges, rstp closes one cell late. int rises
* three cells late and falls at once, because a cell's rising delay is the shorter one.
xdrw rstwe_ni rstwe_nd dvdd vss tabrel_clkdrv_delay
xdrp rstp_ni rstp_d1 dvdd vss tabrel_clkdrv_delay
xdi1 int_i int_d1 dvdd vss tabrel_clkdrv_delay
xdi2 int_d1 int_d2 dvdd vss tabrel_clkdrv_delay
xdi3 int_d2 int_d3 dvdd vss tabrel_clkdrv_delay
xmgp1 int_n int_i dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ NAND of int_i and its delayed copy
xmgp2 int_n int_d3 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ NAND of int_i and its delayed copy
xmgn1 int_n int_i int_s vss sg13_lv_nmos w=0.3u l=0.13u $ NAND stack
xmgn2 int_s int_d3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ NAND stack
xmip int_a int_n dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ inverter after the NAND
xmin int_a int_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter after the NAND

* PLATE RESET AFTER INT
* rstp opens one cell after int closes and closes one cell after its input falls. vout is
* then pulled from the auto-zero level to vmid through the plate reset, and not through C1,
* which would leave about 50 fC on the double layer at the start of every integration.
xdi4 int_d3 int_d4 dvdd vss tabrel_clkdrv_delay
xmrp1 rstp_n rstp_d1 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ NAND of rstp and int's last copy
xmrp2 rstp_n int_d4 dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ NAND of rstp and int's last copy
xmrn1 rstp_n rstp_d1 rstp_s vss sg13_lv_nmos w=0.3u l=0.13u $ NAND stack
xmrn2 rstp_s int_d4 vss vss sg13_lv_nmos w=0.3u l=0.13u $ NAND stack
xmrip rstp_nd rstp_n dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u $ inverter after the NAND
xmrin rstp_nd rstp_n vss vss sg13_lv_nmos w=0.15u l=0.13u $ inverter after the NAND

* SHIFTERS
xsint avdd dvdd vss int_a k int intb tabrel_clkdrv_shift
xsrw avdd dvdd vss rstwe_nd k rstweb rstwe tabrel_clkdrv_shift
xsrp avdd dvdd vss rstp_nd k rstpb rstp tabrel_clkdrv_shift
xsaz avdd dvdd vss az_ni k azb az tabrel_clkdrv_shift
xsup avdd dvdd vss up_i k up upb tabrel_clkdrv_shift
xsdn avdd dvdd vss dn_i k dn dnb tabrel_clkdrv_shift
xsstb avdd dvdd vss stb_i k stb stbb tabrel_clkdrv_shift

* WIRE
ck k vss 5f $ wire
.ends tabrel_clkdrv
