* Bias and grid sources of the four-quadrant conveyor benches
* IBP = I_mid + d and IBN = I_mid - d, d = grid_y * dfs, each through 10 Mohm to ground and sensed
* in series; Iin = grid_x * ifs, signed, its 10 Mohm and 2 pF returned to VMID.
* I_mid is the transconductor's own at FB = VREF, 65 uA (13 uA low), so each IB stays within
* the 20 to 100 uA span (4 to 20 uA low) and full scale FS4 = 5000 * 100 uA * 70 uA = 35 uA (7 uA low).
.param ifs={high_range ? 100u : 20u}
.param ibmid={high_range ? 65u : 13u}
.param dfs={high_range ? 35u : 7u}

xbias vdd 0 iref range vmid pb vcn vcp vcpl tail2 vl0 vc rh rl bias
xdut vdd 0 iin vmid ibp ibn iout pb vcn iref vcpl tail2 vl0 vc rh rl conveyor4q

* Iin
vgrid_x grid_x 0 0
giin vmid iin_n grid_x 0 {ifs}
riin iin_n vmid 10meg
ciin iin_n vmid 2p
vin_sense iin_n iin 0

* IBP and IBN about I_mid
vgrid_y grid_y 0 0
bibp 0 ibp_n i = ibmid + v(grid_y) * dfs
ribp ibp_n 0 10meg
vibp_sense ibp_n ibp 0
bibn 0 ibn_n i = ibmid - v(grid_y) * dfs
ribn ibn_n 0 10meg
vibn_sense ibn_n ibn 0
