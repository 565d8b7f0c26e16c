tabrel_comparator decisions in a row through the clock driver's strobe
.include ../../spice/tabrel_comparator.spice
.include ../../spice/tabrel_dac.spice
.include ../../spice/tabrel_bias.spice
.include ../../spice/tabrel_integrator.spice
.include ../../spice/tabrel_clkdrv.spice
.include ../references.spice
.include comparator_rig.spice

vmidsrc vmidref 0 1.65

* INPUT
* 240 periods, two in three within 3 mV of vmid, changed in the reset phase
voff vin_source vmidref pwl(
+ 0 0 50n 0 60n 12.4123m 550n 12.4123m 560n -1.1711m 1050n -1.1711m
+ 1060n 1.0498m 1550n 1.0498m 1560n -31.4585m 2050n -31.4585m 2060n 0.0994m 2550n 0.0994m
+ 2560n -0.0620m 3050n -0.0620m 3060n 8.1978m 3550n 8.1978m 3560n -0.7803m 4050n -0.7803m
+ 4060n -1.4600m 4550n -1.4600m 4560n -10.0654m 5050n -10.0654m 5060n 1.9535m 5550n 1.9535m
+ 5560n -1.9637m 6050n -1.9637m 6060n -16.1751m 6550n -16.1751m 6560n 0.8612m 7050n 0.8612m
+ 7060n 1.7379m 7550n 1.7379m 7560n 39.0249m 8050n 39.0249m 8060n 1.8034m 8550n 1.8034m
+ 8560n -0.2145m 9050n -0.2145m 9060n 3.1199m 9550n 3.1199m 9560n 0.7530m 10050n 0.7530m
+ 10060n -1.5000m 10550n -1.5000m 10560n 16.3110m 11050n 16.3110m 11060n 1.2977m 11550n 1.2977m
+ 11560n 2.8771m 12050n 2.8771m 12060n -13.6783m 12550n -13.6783m 12560n -0.3273m 13050n -0.3273m
+ 13060n 1.2504m 13550n 1.2504m 13560n 19.1916m 14050n 19.1916m 14060n -1.9633m 14550n -1.9633m
+ 14560n -2.9058m 15050n -2.9058m 15060n 22.6062m 15550n 22.6062m 15560n -2.7528m 16050n -2.7528m
+ 16060n 0.5846m 16550n 0.5846m 16560n -20.3442m 17050n -20.3442m 17060n 0.3388m 17550n 0.3388m
+ 17560n 0.0913m 18050n 0.0913m 18060n -8.2040m 18550n -8.2040m 18560n -1.9043m 19050n -1.9043m
+ 19060n 0.8757m 19550n 0.8757m 19560n 17.3235m 20050n 17.3235m 20060n -1.1703m 20550n -1.1703m
+ 20560n 2.8289m 21050n 2.8289m 21060n 26.7626m 21550n 26.7626m 21560n -0.6594m 22050n -0.6594m
+ 22060n 1.2292m 22550n 1.2292m 22560n -29.9587m 23050n -29.9587m 23060n 0.6466m 23550n 0.6466m
+ 23560n 0.2945m 24050n 0.2945m 24060n 15.9907m 24550n 15.9907m 24560n 2.4239m 25050n 2.4239m
+ 25060n -0.6188m 25550n -0.6188m 25560n 26.5850m 26050n 26.5850m 26060n 0.7108m 26550n 0.7108m
+ 26560n -2.9031m 27050n -2.9031m 27060n -10.0014m 27550n -10.0014m 27560n -2.3426m 28050n -2.3426m
+ 28060n 0.3615m 28550n 0.3615m 28560n -10.3853m 29050n -10.3853m 29060n -2.1008m 29550n -2.1008m
+ 29560n 1.8222m 30050n 1.8222m 30060n -34.2266m 30550n -34.2266m 30560n -2.4856m 31050n -2.4856m
+ 31060n -1.8183m 31550n -1.8183m 31560n 31.8683m 32050n 31.8683m 32060n 0.2951m 32550n 0.2951m
+ 32560n -0.0666m 33050n -0.0666m 33060n -9.9003m 33550n -9.9003m 33560n -2.4004m 34050n -2.4004m
+ 34060n -0.2795m 34550n -0.2795m 34560n -15.3222m 35050n -15.3222m 35060n -0.7375m 35550n -0.7375m
+ 35560n -2.2640m 36050n -2.2640m 36060n 35.6309m 36550n 35.6309m 36560n 1.7516m 37050n 1.7516m
+ 37060n -0.3943m 37550n -0.3943m 37560n 5.2327m 38050n 5.2327m 38060n -2.8735m 38550n -2.8735m
+ 38560n 2.7616m 39050n 2.7616m 39060n -27.2320m 39550n -27.2320m 39560n -0.9059m 40050n -0.9059m
+ 40060n 1.4921m 40550n 1.4921m 40560n 17.6107m 41050n 17.6107m 41060n 1.9924m 41550n 1.9924m
+ 41560n -1.9017m 42050n -1.9017m 42060n 15.8818m 42550n 15.8818m 42560n -2.6867m 43050n -2.6867m
+ 43060n 2.9473m 43550n 2.9473m 43560n -37.5615m 44050n -37.5615m 44060n -2.0377m 44550n -2.0377m
+ 44560n 2.9670m 45050n 2.9670m 45060n 14.1325m 45550n 14.1325m 45560n -2.7648m 46050n -2.7648m
+ 46060n -1.5514m 46550n -1.5514m 46560n 11.1399m 47050n 11.1399m 47060n -2.0525m 47550n -2.0525m
+ 47560n 2.4546m 48050n 2.4546m 48060n -4.8916m 48550n -4.8916m 48560n 2.1738m 49050n 2.1738m
+ 49060n -0.0100m 49550n -0.0100m 49560n -26.9269m 50050n -26.9269m 50060n 1.6854m 50550n 1.6854m
+ 50560n -2.9778m 51050n -2.9778m 51060n 23.7271m 51550n 23.7271m 51560n -1.2410m 52050n -1.2410m
+ 52060n -2.2206m 52550n -2.2206m 52560n -22.5509m 53050n -22.5509m 53060n -0.3011m 53550n -0.3011m
+ 53560n -1.5399m 54050n -1.5399m 54060n 19.3067m 54550n 19.3067m 54560n 1.2837m 55050n 1.2837m
+ 55060n -1.3090m 55550n -1.3090m 55560n -23.2276m 56050n -23.2276m 56060n 1.0338m 56550n 1.0338m
+ 56560n 0.5997m 57050n 0.5997m 57060n 30.4384m 57550n 30.4384m 57560n -1.7125m 58050n -1.7125m
+ 58060n -2.1991m 58550n -2.1991m 58560n 4.6344m 59050n 4.6344m 59060n 2.9257m 59550n 2.9257m
+ 59560n -0.4112m 60050n -0.4112m 60060n -9.7440m 60550n -9.7440m 60560n -2.6378m 61050n -2.6378m
+ 61060n -1.2865m 61550n -1.2865m 61560n 18.0350m 62050n 18.0350m 62060n -1.6661m 62550n -1.6661m
+ 62560n -0.8891m 63050n -0.8891m 63060n -6.0789m 63550n -6.0789m 63560n -0.7211m 64050n -0.7211m
+ 64060n 1.7321m 64550n 1.7321m 64560n 33.0034m 65050n 33.0034m 65060n 0.7828m 65550n 0.7828m
+ 65560n -0.1387m 66050n -0.1387m 66060n 5.6065m 66550n 5.6065m 66560n 0.7413m 67050n 0.7413m
+ 67060n 1.4937m 67550n 1.4937m 67560n 32.1301m 68050n 32.1301m 68060n -0.5751m 68550n -0.5751m
+ 68560n -0.8920m 69050n -0.8920m 69060n -36.0165m 69550n -36.0165m 69560n -0.3760m 70050n -0.3760m
+ 70060n -0.2746m 70550n -0.2746m 70560n -26.2826m 71050n -26.2826m 71060n 0.9292m 71550n 0.9292m
+ 71560n 2.5306m 72050n 2.5306m 72060n 23.1859m 72550n 23.1859m 72560n 2.6967m 73050n 2.6967m
+ 73060n 2.5304m 73550n 2.5304m 73560n 34.5999m 74050n 34.5999m 74060n 0.9623m 74550n 0.9623m
+ 74560n -0.0127m 75050n -0.0127m 75060n 10.4403m 75550n 10.4403m 75560n 2.8228m 76050n 2.8228m
+ 76060n -2.6626m 76550n -2.6626m 76560n -37.7219m 77050n -37.7219m 77060n -1.0966m 77550n -1.0966m
+ 77560n 0.6613m 78050n 0.6613m 78060n 12.0251m 78550n 12.0251m 78560n -2.2938m 79050n -2.2938m
+ 79060n 0.5853m 79550n 0.5853m 79560n 6.8551m 80050n 6.8551m 80060n 1.2878m 80550n 1.2878m
+ 80560n 2.4300m 81050n 2.4300m 81060n 25.9352m 81550n 25.9352m 81560n -1.3179m 82050n -1.3179m
+ 82060n -2.3705m 82550n -2.3705m 82560n 19.3572m 83050n 19.3572m 83060n 2.5344m 83550n 2.5344m
+ 83560n 0.5422m 84050n 0.5422m 84060n 32.6019m 84550n 32.6019m 84560n -2.9299m 85050n -2.9299m
+ 85060n 1.4801m 85550n 1.4801m 85560n 10.3645m 86050n 10.3645m 86060n 2.0529m 86550n 2.0529m
+ 86560n -0.9811m 87050n -0.9811m 87060n 24.2321m 87550n 24.2321m 87560n -1.5308m 88050n -1.5308m
+ 88060n -2.9153m 88550n -2.9153m 88560n 31.4709m 89050n 31.4709m 89060n 1.0754m 89550n 1.0754m
+ 89560n 1.8671m 90050n 1.8671m 90060n -31.1956m 90550n -31.1956m 90560n -2.6673m 91050n -2.6673m
+ 91060n -2.8199m 91550n -2.8199m 91560n -18.0621m 92050n -18.0621m 92060n 0.7844m 92550n 0.7844m
+ 92560n -2.5305m 93050n -2.5305m 93060n -3.5255m 93550n -3.5255m 93560n 2.4606m 94050n 2.4606m
+ 94060n -1.4719m 94550n -1.4719m 94560n -36.0031m 95050n -36.0031m 95060n -2.2527m 95550n -2.2527m
+ 95560n 1.6235m 96050n 1.6235m 96060n 34.1123m 96550n 34.1123m 96560n 1.9427m 97050n 1.9427m
+ 97060n -0.1515m 97550n -0.1515m 97560n -17.3967m 98050n -17.3967m 98060n 1.5784m 98550n 1.5784m
+ 98560n -2.0899m 99050n -2.0899m 99060n 27.9141m 99550n 27.9141m 99560n 2.8229m 100050n 2.8229m
+ 100060n -0.7609m 100550n -0.7609m 100560n 19.0357m 101050n 19.0357m 101060n -0.6198m 101550n -0.6198m
+ 101560n 1.6256m 102050n 1.6256m 102060n 14.4972m 102550n 14.4972m 102560n -0.4114m 103050n -0.4114m
+ 103060n -2.4370m 103550n -2.4370m 103560n 32.5777m 104050n 32.5777m 104060n 2.1105m 104550n 2.1105m
+ 104560n -1.3484m 105050n -1.3484m 105060n -22.3916m 105550n -22.3916m 105560n 1.7625m 106050n 1.7625m
+ 106060n -0.5577m 106550n -0.5577m 106560n 10.6163m 107050n 10.6163m 107060n -2.1601m 107550n -2.1601m
+ 107560n 2.6290m 108050n 2.6290m 108060n -29.4579m 108550n -29.4579m 108560n -2.3526m 109050n -2.3526m
+ 109060n 1.3785m 109550n 1.3785m 109560n -15.1689m 110050n -15.1689m 110060n 2.1505m 110550n 2.1505m
+ 110560n -0.1178m 111050n -0.1178m 111060n -16.4138m 111550n -16.4138m 111560n -2.1170m 112050n -2.1170m
+ 112060n 1.3649m 112550n 1.3649m 112560n -10.2556m 113050n -10.2556m 113060n -1.0731m 113550n -1.0731m
+ 113560n 0.9657m 114050n 0.9657m 114060n -38.7210m 114550n -38.7210m 114560n 2.1851m 115050n 2.1851m
+ 115060n 2.4255m 115550n 2.4255m 115560n 9.7453m 116050n 9.7453m 116060n -2.2318m 116550n -2.2318m
+ 116560n 1.7263m 117050n 1.7263m 117060n -24.0173m 117550n -24.0173m 117560n -1.3132m 118050n -1.3132m
+ 118060n 2.0478m 118550n 2.0478m 118560n 31.7952m 119050n 31.7952m 119060n 1.4360m 119550n 1.4360m
+ 119560n 0.6352m)
rvin vin_source vin 1k

* STROBE THROUGH THE CLOCK DRIVER
vstbi stb_s 0 pulse(0 {dvdd} 250n 1n 1n 249n 500n)
xbstb stb_i stb_s dvdd 0 sg13g2_buf_2
vlow low 0 0
xclkdrv avdd dvdd 0 low low low low low low stb_i
+ int intb rstwe_c rstweb_c rstp_c rstpb_c az_c azb_c up_c upb_c dn_c dnb_c stb stbb tabrel_clkdrv

xdut avdd dvdd 0 vin vmid ib stb stbb d tabrel_comparator
xload dout d dvdd 0 sg13g2_buf_1

.save v(d) v(stb)
.control
tran 0.1n 120u 0 10n
rusage all
let stops = time[length(time)-1] lt 119.9u
let stop_us = 1e6*time[length(time)-1]
echo "stops = $&stops"
print stop_us
.endc
.end
