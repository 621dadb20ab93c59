Held reading follows the integrator output once the channel is drawn
====================================================================

Cause
-----

The read of a lane overlaps the next lane's integration, so OUT_INT moves while the held value is on the bus. On the schematic with estimated wire loads nothing joined the two, and the dark lanes beside a lane at ten times full scale moved by 0.034, 0.491 and 0.143 mV at tt, slow and fast (CI run on 02b4e15). With the whole channel extracted (CI run on a clean clone of commit ce6ae15) they move by 0.965, 1.122 and 1.662 mV, and by 3.64 mV at ff, 1.62 V, 95 C, and the row overload_residue is missed at slow and fast. The worst case is lane 3 of the dark frame, read while lane 0 of the next frame ramps to the trip level, which it reads 1.1 mV (tt) and 1.8 mV (fast) above the other dark lanes. The residue rises from 0.035 to 0.41 mV and the settling time from 1.48 to 1.97 us at fast for the same reason, both still within their rows at the three corners. At the crossings the settling misses 2 us at ss with low R and C, 1.62 V, -40 C (2.89 us) and at fs, 1.62 V, -40 C (2.22 us).

The extraction of the channel gives two paths for OUT_INT:

.. list-table::
   :header-rows: 1

   * - Coupling
     - fF
     - Share of a move of OUT_INT
   * - hold to in inside each sample_hold, between the sample switch's source and drain columns
     - 0.89
     - 0.044% of the 2 pF hold
   * - bus to OUT_INT, 0.36 fF inside the four holds and the rest where their in tracks cross the bus riser
     - 0.74
     - 0.035% of the 2.1 pF bus

At fast a stopped lane moves OUT_INT by 1.35 V, which accounts for about 1.1 mV of the 1.8 mV. The rest was not traced. At slow the stopped lane itself also reads 1.12 mV high when it is dark again in the next frame, a separate effect that was not traced either.

Attempts
--------

The hold cell was drawn again with four track orders (hold lowest, as drawn; hold on the top track; in below hold; in on the top track with vss under hold) and with the sample switch folded into 4, 2 and 1 fingers, and each was extracted alone (``signoff extract`` on sample_hold). The hold kept 0.88 to 2.1 fF to in in every case, because most of it lies between the switch's own contact columns along its 12.25 um of total width, which folding does not change. The drawn order is the lowest.

Not tried: a T-switch for the sample path, whose middle node would be held at a quiet level while the switch is open, with that node's wiring drawn between in and hold, and a metal-3 shield under the bus riser where the in tracks cross it. Both change the sample path that the CTIA loop and the pedestal figures were set with.

Run
---

``overload``, ``readout`` and ``steps`` in ``signoff run signoff/channel.toml`` on commits 65f70be and ce6ae15 (CI) with the whole channel extracted, and ``signoff extract`` of each hold variant.
