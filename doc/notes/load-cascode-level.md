# Cascode level of the core's PMOS loads

## Failure

With all PMOS cascodes on VCP, the level made for unit-density mirrors (VDD - 1.78 V at tt), the high-range nonlinearity at ss_hot had a sharp step between IB = 80 and 100 uA. The operating point showed the diode-side cascode of OTA3's A load (xm3qa) in triode, -57 mV of margin at IB = 80 uA and Iin = 100 uA.

## Cause

A wide-swing diode holds its cascode's drain at VDD - Vsg of the load. The core's loads run below unit density, and the A side carries the least current at full-scale input, so its Vsg falls to about 1.1 V while the cascode's source sits at VCP + Vsg of the cascode. The cascode then has less than its Vdsat across it.

## Fix

The bias block makes a second level, VCPL, from a PMOS diode of PU/3 (VDD - 1.52 V at tt). The core's loads and the output mirror's PMOS copies use VCPL, while the transconductor keeps VCP. `make op` showed the diode-side cascodes at 177 mV or more at every corner. With OTA2's load grown to 143 um² for the four-quadrant version the least is 165 mV, OTA2's xm2qa at ff_hot.
