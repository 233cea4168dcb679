# The fast divider floats between WAKE pulses

## Failure
With WAKE low the fast divider's string (DIVTOP, DIVMID, DIVBOT) was cut off at both ends and from VMID, and sat wherever leakage put it: 0.91 V at tt and 2.98 V at ss_hot against VMID at VDD/2.

## Cause
Mdivp, Mdivn and the two VMID switches are all off between pulses, so nothing but junction and channel leakage defines the string.

## Fix
Mdivoff (1/0.45 um NMOS, gate on WAKE_N) ties DIVMID to VSS while WAKE is low, and the two resistors carry the other nodes with it. VMID's operating point moves by less than 0.01 mV at ss_hot. When WAKE rises DIVMID starts from VSS, and the charge it takes from VMID's 20 pF is restored by the divider within nanoseconds.
