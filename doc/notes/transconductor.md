# Transconductor output branch

The transconductor is a symmetrical NMOS-input OTA with B = 2 and a tail of T = 25 uA in five slices. Its PMOS copy of i_REF and the five I_mid slices feed an internal summing node, and a cascoded NMOS mirror takes B·i_FB out of the same node. A PMOS cascode on VCP then carries the net current, I_mid + B·(i_REF − i_FB), from the summing node to the IB pin.

## Sink cascode at the IB pin

The first cut placed the NMOS sink and its VCN cascode directly at the IB pin, beside the PMOS output cascode. The tail mirror holds that pin between 0.48 V (ff_hot, IB = 20 uA) and 0.83 V (ss_cold, clamp). A cascode on VCN leaves its source at about 0.45 to 0.75 V, so the cascode had 0.1 V or less across it and worked in triode. The sink device then saw the pin voltage, and B moved with it.

The sink is therefore folded into the summing node, which sits 0.5 V or more below VDD. Both cascodes are saturated there, and only the PMOS cascode faces the IB pin.

The transconductor_block bench measures this with a twin held at the floor (FB = 2.1 V) while its IB pin is swept from 0.45 to 0.9 V. It prints the change of IB as floor_shift_ua. The figures below come from the schematic in the high range.

| corner | sink at the IB pin | sink folded |
|---|---|---|
| tt | -0.58 uA | -0.0001 uA |
| ff_hot | -1.12 uA | -0.0002 uA |

To repeat the first cut, move the drain of xkn from sum to IB and run `signoff sim signoff/multiplier.toml transconductor_block --corner ff_hot`.

## Floor and clamp

The transfer bench sweeps FB from 1.0 to 2.0 V, and `measure transconductor` (and `measure transfer`, which the channel and supply benches share) reports the least and largest IB of the sweep as the floor and the clamp. Those are only a floor and a clamp where IB has flattened. The reading therefore fits the slope over the last 5 % of the FB sweep at each end and fails unless it is at most 10 % of the slope over the middle half of the IB swing. The present transfer leaves at most 2.4 % at either end, at ss_hot and at the crossing ss_3v0_hot_bcs, and 0.3 % or less at the cold corners and tt (both ranges, schematic). IB still tilts gently at the hot corners, which a limit of 2 % would have refused. The up half of the tt sweep alone, which stops at FB = 1.5 V, used to report a clamp of 64.6 uA and now fails with no clamp.
