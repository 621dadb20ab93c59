Bias noise through the buffer mirrors
=====================================

Cause
-----

The held-output noise estimate stood at 178 uV rms at typical against 200 uV, with too little margin for the drawn core. A per-device breakdown of the sample-state run (.noise with a summary per device) showed that the bias block made 45 uV of it. Every pmos mirror in the buffer took its gate straight from the ibias diode, so the noise of the constant-gm core reached the output through the output current source, which no loop gain suppresses above the buffer's crossover. The largest device contributors at OUT were:

.. list-table::
   :header-rows: 1

   * - Device
     - Before (uV rms)
     - After (uV rms)
   * - buffer output nmos (xno)
     - 55.6
     - 54.6
   * - buffer summing mirror (xnb2, xnb1)
     - 55.2, 50.7
     - 45.1, 42.7
   * - buffer nulling resistor (xrz)
     - 50.2
     - 42.7
   * - bias diode (xmn1 in bias)
     - 34.8
     - 7.0
   * - buffer top current sources (xpt2, xpt1)
     - 33.0, 30.3
     - 26.7, 25.3
   * - each OTA fold sink (16 of them before, 10 after)
     - 18.0
     - 16.3

The remaining first-stage noise of the buffer is set by its Miller capacitor, because the integrated thermal noise of a Miller stage goes as kT/Cc times the ratio of all first-stage gm to the input pair's gm.

Fix
---

The buffer's mirror gates now reach ibias through 51 kOhm of res_high_po with a 2.6 pF pmos capacitor, a corner near 1.2 MHz, which cuts the bias block's share to 9 uV. The Miller capacitor was raised from 54 by 54 um to 66 by 66 um and the tail from 10 to 15 uA, with the top current sources, cascodes and summing mirror scaled to match, so the unity-gain frequency stays near 2 MHz. The nulling resistor was shortened from 5 um to 3.4 um to keep the zero. The OTA rework described in the failure note on OTA gain lost when hot at low supply also lowered the OTA's share, mainly through fewer and less conductive fold sinks.

The estimate (testbench noise at typical, schematic) went from 178.3 to 144.9 uV rms: reset_frozen_uv 61.2 to 51.3, sample_out_uv 161.3 to 127.9, with the kT/C terms unchanged. The buffer's phase margin is at least 76 degrees at every corner (testbench buffer_loop) and the supply current at typical rose from 139 to 149.5 uA (testbench steps). A Miller capacitor of 72 by 72 um would bring the estimate to 140 uV, but it raised the residue at slow from 0.24 to 0.63 mV (testbench readout), so it was not taken.

Run
---

Testbenches noise at typical, buffer_loop, buffer_dc, readout, steps, testmode and linearity at typical, slow and fast, schematic.
