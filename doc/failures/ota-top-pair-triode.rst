OTA cascode mirror in triode
============================

The second OTA biased its pmos cascodes from a 2/1 diode at 2.5 uA. That put
the cascode gates so close to the supply that the top pair of the mirror had
only 0.11 V of Vds at typical and 0.075 V in the slow corner, below its Vdsat.
The top pair's output conductance rose to about 60 uS and the mirror side of the
output resistance fell below 1 MOhm.

Run: ota bench, tt, slow and fast, schematic. gain_min_db was 46.1 dB at tt,
43.6 dB at slow and 42.7 dB at fast.

Fix: the cascode bias diode is 2/4, which leaves the top pair about 0.2 V, and
the folding sinks, nmos cascodes and pmos mirror were lengthened (4 um, 2 um and
2 um) for output resistance. The sink current was cut from 20 uA to 16 uA, so the
nmos stack needs less headroom at the fast corner. gain_min_db is now 66.6 dB at
tt, 64.9 dB at slow and 63.2 dB at fast.
