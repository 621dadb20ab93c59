Held-output noise above its limit
=================================

Cause
-----

The first noise estimate at typical came to 265 uV rms against the 200 uV limit. The buffer gave 213 uV of the 253 uV at OUT in the sample state, led by its summing-stage NMOS mirror, its PMOS current sources and its output device. Half of that noise lay above 10 MHz, where the zero of the long nulling resistor let the first stage's noise reach OUT through the output device.

Fix
---

The Miller capacitor was enlarged from 38 by 38 um to 54 by 54 um and the nulling resistor shortened from 12 um to 5 um of res_high_po. The estimate is now 178 uV. The buffer's unity-gain frequency fell from 3.9 MHz to 1.6 MHz at slow, and its phase margin rose to at least 74 degrees. Settling still meets its row (1.45 us at slow), but the buffer no longer comes back from the rail within the 1.5 us between the next read and its sample after a lane far above full scale, which added 42 mV to the overload case at slow.

Run
---

Testbench noise at tt, and buffer_loop, readout, linearity, testmode and overload at every corner, schematic.
