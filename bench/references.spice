.subckt tabrel_references vss iref vref vmid vref_source vmid_source
+ params: iref_steady=1 iref_start=1u

* IREF
* iref_steady=0 ramps the 200 nA in over 10 us from iref_start.
* The chip reference is a cascoded PMOS mirror on its own supply. Its output resistance sits
* across the source, so the macro gets all of Iref plus (vdd - v(iref))/50G, about 40 pA.
viref_supply iref_supply vss {vdd}
iiref iref_supply iref dc {200n*iref_steady}
iiramp iref_supply iref pwl(0 0 {iref_start} 0 {iref_start+10u} {200n*(1-iref_steady)})
riref iref_supply iref 50g

* VREF AND VMID
rvref vref_source vref 1k
cvref vref vss 1n
rvmid vmid_source vmid 1k
.ends tabrel_references
