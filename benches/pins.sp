* Pin sources and output load

* Supply
vdd vdd 0 {vdd}

* Reference current, 10 uA with 10 Mohm
iref_src 0 iref_n 10u
rref iref_n 0 10meg
vref_sense iref_n iref 0

* Range pin through 1 kohm
vrange_src range_n 0 {high_range*vdd}
rrange range_n range 1k

* Mid-rail reference through 100 ohm
.param rmid=100
vmid_src vmid_n 0 {vdd/2}
rmid vmid_n vmid {rmid}

* Next stage, held at 1.5 V through 1 kohm and 1 pF
vout_sense iout out_n 0
rout out_n next 1k
cout out_n 0 1p
vnext next 0 1.5
