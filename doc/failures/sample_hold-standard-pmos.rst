Standard PMOS in the sample and read switches
=============================================

Cause
-----

A lane at ten times full scale drives the integrator output to within 10 mV of VDD. The low-Vt PMOS of every other sample switch and of that hold's read switch then has no gate overdrive left to keep it off, and leaks a few nanoamperes into the holds and the bus. The overload testbench showed dark lanes up to 6.6 mV high at tt.

Attempt
-------

Both PMOS devices were changed to the standard device. The overload error fell to 0.31 mV at tt, but at 1.62 V and -40 C both devices of each switch were nearly off in the middle of the range. Linearity at slow read 7.8% INL with the read switch alone standard and 1.8% with both, and the held history of a full-scale lane moved by 15 to 28 mV.

Outcome
-------

The low-Vt PMOS devices were kept, and the overload row stays open. A clamp on the integrator output below VDD, or a switch gate driven above the hold voltage, is needed.

Run
---

Testbenches overload at tt, and linearity and readout at slow, schematic.
