.subckt tabrel_window avdd dvdd vss vout vmid vn vcn int over rstwe_in rstweb_in rstwe rstweb

* BIAS
* Every current is a copy of the 200 nA reference through vn, with the iref pin as cascode gate.
xmnref pd vcn nref vss sg13_hv_nmos w=2u l=1u                $ cascode of the reference copy
xmnrefm nref vn vss vss sg13_hv_nmos w=0.57u l=20u           $ 106 nA at tt, a quarter of a bias unit's W/L
xmpd pd pd avdd avdd sg13_hv_pmos w=1u l=10u                 $ diode for the threshold source, long L for output resistance

* THRESHOLDS
* The string current runs from the PMOS source through both resistors to the NMOS sink, so
* vmid sees only the difference of the two copies. vhi and vlo sit I times R from vmid.
* rppd holds I times R within about 10% over the corners, where rhigh spread 230 to 450 mV.
xmps1 vhi pd avdd avdd sg13_hv_pmos w=1u l=10u               $ three copies of the diode, 317 nA at tt
xmps2 vhi pd avdd avdd sg13_hv_pmos w=1u l=10u               $ second copy
xmps3 vhi pd avdd avdd sg13_hv_pmos w=1u l=10u               $ third copy
xrhi vhi vmid vss rppd w=0.5u l=2090u b=0                    $ 1.07 Meg, 0.34 V at 317 nA
xrlo vmid vlo vss rppd w=0.5u l=2090u b=0                    $ matches xrhi
xmnsc vlo vcn nsink vss sg13_hv_nmos w=2u l=1u               $ cascode of the sink
xmns1 nsink vn vss vss sg13_hv_nmos w=0.57u l=20u            $ three copies of xmnrefm
xmns2 nsink vn vss vss sg13_hv_nmos w=0.57u l=20u            $ second copy
xmns3 nsink vn vss vss sg13_hv_nmos w=0.57u l=20u            $ third copy

* HIGH SIDE
* outh falls when vout rises above vhi.
xmh1 dh vhi th vss sg13_hv_nmos w=2u l=2u                    $ input pair, 106 nA a side
xmh2 outh vout th vss sg13_hv_nmos w=2u l=2u                 $ matches xmh1
xmhl1 dh dh avdd avdd sg13_hv_pmos w=1u l=2u                 $ mirror load
xmhl2 outh dh avdd avdd sg13_hv_pmos w=1u l=2u               $ matches xmhl1
xmhe th int hs vss sg13_hv_nmos w=0.5u l=0.45u               $ enable, closed with the integrate switch
xmht hs vn vss vss sg13_hv_nmos w=1.14u l=20u                $ 212 nA tail; at 106 nA -1 uA at OSR=4 went unflagged at ss_cold
xmhu outh int avdd avdd sg13_hv_pmos w=0.3u l=0.4u           $ holds outh high while disabled

* LOW SIDE
* outl falls when vout drops below vlo.
xml1 dl vout tl vss sg13_hv_nmos w=2u l=2u                   $ input pair, 106 nA a side
xml2 outl vlo tl vss sg13_hv_nmos w=2u l=2u                  $ matches xml1
xmll1 dl dl avdd avdd sg13_hv_pmos w=1u l=2u                 $ mirror load
xmll2 outl dl avdd avdd sg13_hv_pmos w=1u l=2u               $ matches xmll1
xmle tl int ls vss sg13_hv_nmos w=0.5u l=0.45u               $ enable, closed with the integrate switch
xmlt ls vn vss vss sg13_hv_nmos w=1.14u l=20u                $ 212 nA tail, matches xmht
xmlu outl int avdd avdd sg13_hv_pmos w=0.3u l=0.4u           $ holds outl high while disabled

* EITHER SIDE
xmap trip outh avdd avdd sg13_hv_pmos w=0.3u l=0.4u          $ NAND, minimum size
xmbp trip outl avdd avdd sg13_hv_pmos w=0.3u l=0.4u          $ NAND, minimum size
xman trip outh nand vss sg13_hv_nmos w=0.3u l=0.45u          $ NAND stack
xmbn nand outl vss vss sg13_hv_nmos w=0.3u l=0.45u           $ NAND stack

* OUTPUT ON DVDD
* A thick-oxide NOR of trip and the clamp latch's q on dvdd takes the avdd-level gates, so no
* level shifter is needed going down. over rises with trip and stays high while the latch
* holds, to the end of the integration: once the latch has closed the WE switch, vout comes
* back inside the window, and a trip shorter than a clock cycle went unseen by the control's
* synchroniser at ff_hot.
xmop overb trip op dvdd sg13_hv_pmos w=2u l=0.4u             $ NOR, series PMOS, wide as its gate drive is only dvdd
xmon overb trip vss vss sg13_hv_nmos w=0.3u l=0.45u          $ NOR, minimum size
xmlp over overb dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u        $ output inverter, drives one kit buffer
xmln over overb vss vss sg13_lv_nmos w=0.4u l=0.13u          $ output inverter

* CLAMP LATCH
* A trip closes the WE reset switch at once, ahead of the synchroniser, and the latch holds
* it closed until the integrate switch opens. qn = not(int and (trip or q)), so int low
* resets it and an enable edge without a trip leaves qn and q where they are. Its threshold on trip
* sits above that of the dvdd inverter, so a glitch too small to reach over cannot set it.
xmci qn int avdd avdd sg13_hv_pmos w=0.3u l=0.4u             $ reset while int is low, minimum size
xmct qp trip avdd avdd sg13_hv_pmos w=0.3u l=0.4u            $ hold path, minimum size
xmcq qn q qp avdd sg13_hv_pmos w=0.3u l=0.4u                 $ hold path, minimum size
xmcs qn trip qs vss sg13_hv_nmos w=0.3u l=0.45u              $ set, minimum size
xmck qn q qs vss sg13_hv_nmos w=0.3u l=0.45u                 $ keeps the set state, minimum size
xmce qs int vss vss sg13_hv_nmos w=0.3u l=0.45u              $ at the bottom, so qs stays at vss while enabled
xmqp q qn avdd avdd sg13_hv_pmos w=0.3u l=0.4u               $ latch inverter, minimum size
xmqn q qn vss vss sg13_hv_nmos w=0.3u l=0.45u                $ latch inverter, minimum size
* q and qn each hold a 1/1 um PMOS gate, about 5 fF against under 1 fF of their own: with
* minimum devices alone a slow trip edge stopped a run with "timestep too small" as the latch
* regenerated, as the comparator's latch nodes did (R62). The same gates on the inner nodes
* qs and qp kept the operating point of a deck at ss_cold from converging, so they have none.
xmcapq avdd q avdd avdd sg13_hv_pmos w=1u l=1u                $ node capacitance, 5 fF
xmcapqn avdd qn avdd avdd sg13_hv_pmos w=1u l=1u              $ node capacitance, 5 fF

* WE SWITCH GATES
* The switch is closed while rstwe_in or q is high. Both gates go through two stages, so the
* order of their edges and the break-before-make of the clock driver stay as they were. The
* static input of each first stage sits next to the rail, so that its inner node never moves.
xmwp1 wp q avdd avdd sg13_hv_pmos w=0.6u l=0.4u               $ NOR, series PMOS at twice the width
xmwp2 wn rstwe_in wp avdd sg13_hv_pmos w=0.6u l=0.4u          $ NOR, series PMOS at twice the width
xmwn1 wn rstwe_in vss vss sg13_hv_nmos w=0.3u l=0.45u         $ NOR, minimum size
xmwn2 wn q vss vss sg13_hv_nmos w=0.3u l=0.45u                $ NOR, minimum size
xmsp1 bn rstweb_in avdd avdd sg13_hv_pmos w=0.3u l=0.4u       $ NAND, minimum size
xmsp2 bn qn avdd avdd sg13_hv_pmos w=0.3u l=0.4u              $ NAND, minimum size
xmsn1 bn rstweb_in bs vss sg13_hv_nmos w=0.6u l=0.45u         $ NAND, series NMOS at twice the width
xmsn2 bs qn vss vss sg13_hv_nmos w=0.6u l=0.45u               $ NAND, series NMOS at twice the width
xmgp rstwe wn avdd avdd sg13_hv_pmos w=1.2u l=0.4u            $ NMOS switch gate, the clock driver's output size
xmgn rstwe wn vss vss sg13_hv_nmos w=0.6u l=0.45u             $ NMOS switch gate, the clock driver's output size
xmgbp rstweb bn avdd avdd sg13_hv_pmos w=1.2u l=0.4u          $ PMOS switch gate, the clock driver's output size
xmgbn rstweb bn vss vss sg13_hv_nmos w=0.6u l=0.45u           $ PMOS switch gate, the clock driver's output size

* TAIL STEERING
* While disabled the tails draw from avdd instead of stopping, so they stay saturated and the
* enable edges move no channel charge onto vn, the DAC's reference gate. Placed after the
* other devices, so that the window's mismatch draws stay as they were.
xmhk hs int avdd avdd sg13_hv_pmos w=0.3u l=0.4u             $ high tail while disabled, minimum size
xmlk ls int avdd avdd sg13_hv_pmos w=0.3u l=0.4u             $ low tail while disabled, minimum size

* FLAG HELD BY THE LATCH
* The other half of the output NOR, placed here so that the mismatch draws before it stay.
xmoq op q dvdd dvdd sg13_hv_pmos w=2u l=0.4u                 $ NOR, series PMOS at the rail, matches xmop
xmon2 overb q vss vss sg13_hv_nmos w=0.3u l=0.45u            $ NOR, minimum size

* WIRES
cwvhi vhi vss 5f                                             $ wire
cwvlo vlo vss 5f                                             $ wire
cwover over vss 2f                                           $ wire
.ends tabrel_window
