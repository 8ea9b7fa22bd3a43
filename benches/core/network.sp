* STABILISING NETWORK
* feedback from RFOUT to Q1's base: 6 kohm and 300 fF
xrfb rfout fb 0 rppd w=0.5u l=11.405u b=0
xcfb fb b1 cap_cmim w=14.09u l=14.09u
* 22 ohm from CBB's return to ground, across the 3 pH, as five 110 ohm segments
xrrtn cbb_rtn 0 0 rppd w=2u l=0.58u b=0 m=5
vrtn cbb_bot cbb_rtn 0
