.subckt tabrel_references vss iref vref vmid vref_source vmid_source
+ params: iref_steady=1 iref_start=1u

* IREF
* iref_steady=0 ramps the 200 nA in over 10 us from iref_start.
iiref vss iref dc {200n*iref_steady}
iiramp vss iref pwl(0 0 {iref_start} 0 {iref_start+10u} {200n*(1-iref_steady)})
riref iref vss 1g

* VREF AND VMID
rvref vref_source vref 1k
cvref vref vss 1n
rvmid vmid_source vmid 1k
.ends tabrel_references
