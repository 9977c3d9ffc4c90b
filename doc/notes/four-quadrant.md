# Four-quadrant version

## Circuit

circuits/multiplier4q.sp has the pins of the one-quadrant multiplier and no others. One bias block serves both conveyors, so one Schmitt trigger sets the range of both. The second transconductor takes FB and VREF swapped, so IBP = I_mid + B·(i_REF − i_FB) and IBN = I_mid − B·(i_REF − i_FB). circuits/conveyor4q.sp holds one input network, two tail mirrors, two cores and two output mirrors. Both OTA1 pairs take Y and YB from the one input network, and both return to M, so both cores see the same Iin·R. The second output mirror takes GB on its A side and GA on its B side, so it sinks k·Iin·IBN while the first sources k·Iin·IBP, and Io = k·Iin·(IBP − IBN) with Iin signed. The swap negates the core's signal and its offset, but not the output mirror's own error, so the two mirrors' systematic errors add while the cores' cancel.

The transconductor's own I_mid is 64.4 to 64.8 uA at FB = VREF (the sensitivity bench, datasheet). With each IB held within its 20 to 100 uA span, IBP − IBN reaches ±70 uA about I_mid = 65 uA, so full scale is FS4 = 5000 · 100 uA · 70 uA = 35 uA in the high range and 7 uA in the low range. Every row of the version is given in % FS4. Re-centring I_mid at 60 uA would give 40 uA, but it moves the transconductor's floor and clamp and every one-quadrant row that reads them, and it was not done.

## Benches

The grid benches (benches/linearity4q.sp, offset4q.sp, bandwidth4q.sp, from benches/pins4q.sp) drive the conveyor4q with bench sources: Iin through 10 Mohm and 2 pF returned to VMID, and IBP = I_mid + d and IBN = I_mid − d each through 10 Mohm to ground. Every fit uses the currents sensed in series with the pins. The supply and range benches drive the whole multiplier4q from its pins, with FB through 10 kohm and VREF through 1 kohm. The model bench (benches/model4q.py) fits the version's Verilog-A model at each corner on an 11 × 5 grid and compares it with the transistors on the 21 × 17 grid (doc/notes/model-terms.md).

The feedthroughs are read as the largest change of Io along a line of the grid from its reading where the other input is zero. Io at Iin = 0 and IBP = IBN is the offset's, which has its own row.

## Range staircase

With the one-quadrant staircase of 4 us steps, range_departure4q read 2.31 % FS4 at ss_hot (limit 1) on the schematic. The worst step was the one on which the trigger switched. After the switch Io swung by ±30 uA for about 1 us and then settled with a tail of about 2 us, which a 4 us step cut short by 0.12 uA. The one-quadrant staircase reads 0.08 % FS at the same step at ss_hot, with FB at VREF. The four-quadrant bench holds FB 80 mV under VREF, where the transconductors carry IBP − IBN near +35 uA, and its FS4 in the low range is 7 uA. The row is about a pin left between the rails, not about the settling after a switch, so the four-quadrant staircase holds each step for 8 us. It then read 0.003 % FS4 at worst.
