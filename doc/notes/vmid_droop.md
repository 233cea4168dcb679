# OUT off VMID after a supply droop

## Failure
A 0.3 V droop of the supply for 5 us with PWR_OK high left OUT 30.8 mV from VMID 5 us after the supply returned (tt, schematic core, startup bench).

## Cause
VMID followed the droop through its divider (1.1 MOhm a side and 20 pF, 11 us at tt), while INP follows VMID only through Rbias into the transducer's 62 pF (310 us). The amplifier then carried the difference to OUT.

## Fix
Each half of the VMID divider is 4395 um of rhigh, 14.2 MOhm at tt. The time constant is 142 us at tt, 171 us at ss_hot, 208 us at ss_cold and 102 us at ff_cold (84 us at the crossings with bcs passives at 85 C). OUT now reads 3.1 to 5.3 mV from VMID after the droop at the four corners (extracted, own row droop_offset at ss_hot and ss_cold), and the supply rejection at 1 kHz rose from 16.4 to 26.0 dB at ff_cold. The fast divider in wake still sets VMID during power-up; the precharge_ramp figures stay at 2.5 to 3.9 mV.
