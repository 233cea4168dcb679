# INP off VMID after a supply dip

## Failure
At the crossings ss_hot_bcs and tt_hot_bcs, INP was 29.6 and 23.0 mV from VMID 5 us after the supply returned from a dip to 1.0 V, against 20 mV.

## Cause
During the dip VMID and INP fall to about 0.85 V. When the supply returns, WAKE stays high for only about 1.2 us, and INP (the transducer's 62 pF) had to be pulled back through the 4 um precharge switches and the 5 kOhm fast divider while also loading VMID's 20 pF. Neither had settled when WAKE fell, and INP then moves only through Rbias (310 us).

## Fix
The INP switches and the divider's gate to VMID are 16 um, the fast divider is 2.5 kOhm a side with its rail switches doubled. The dip offset is now 0.5 to 3.2 mV at the four corners and at most 5.0 mV at the crossings (startup bench, extracted core), and the divider draws 0.7 mA at 3.6 V only while WAKE is high. The stronger switches kick VMID by about 3.5 mV when WAKE falls (see wake_vmid_release_kick.md).
