Wire loads doubled
==================

No analog block of MAHTIX is drawn on ASAP7, so the layout step is a rerun of the oscillator, the detector and the loop with the wire load on every local net doubled, from 0.15 to 0.30 fF (``cwire``). The ``wire2x_*`` rows of the specification run the dco bench and the pd_mismatch bench at tt, ss and ff with the doubled load, each at the corner's own supply and temperature (tt at 25 C, ss at 125 C, ff at -40 C). The loop bench with the doubled load is a longer run outside CI, ``make wire2x``, whose figures are in the second table below. The table gives each of those rows beside the same row at the nominal load at the same point, with the margin to the limit at each load and the margin's move in the row's unit. A negative move is margin lost. Every figure of the first table is from the schematic, in the clean-clone ``signoff run`` of commit 8fdd71a (``.ci/run``), with the current-mirror replica amplifier, 128-fin loads and the AC-coupled converters.

.. include:: wire_loads_table.rst

The detector's offset moved most. Its value without mismatch moved from +1.91 to -0.49 ps at ss, from -0.69 to -2.00 ps at tt and by about -1 ps at ff, and the seeds moved with it (the mean over the 30 seeds went from +2.06 to -0.11 ps at ss and from -0.59 to -2.06 ps at tt, with sigma of 0.34 to 1.62 ps at both loads). The worst seed's magnitude therefore fell at ss, from 6.71 to 3.91 ps, and rose at tt and ff. The doubled load reaches the detector's two inputs through different paths, since the divider's output stage and the reference buffer drive their own nets, so it moves the systematic part of the offset and leaves the spread. The oscillator's top frequency falls by 0.8 to 1.0 % (0.04 to 0.08 GHz) with the extra capacitance on the ring's nodes, while the band overlap grows by 0.6 to 1.5 points. The detector's figures above repeat those of the single-stage amplifier's run, since the pd_mismatch bench simulates none of the oscillator's blocks. Lock at tt held with the spur 1.5 dB lower in the loop run of the second table, made with the single-stage replica amplifier and 96-fin loads. No row fails with the doubled loads.

To write the table again from the values of a whole signoff run, run ``make wire-loads RUN="the signoff run of commit ..."``, which reads ``build/signoff/mahtix/spec/values.csv``.

The loop
--------

``make wire2x RUN="..."`` runs the loop bench at tt in reduced swing with the doubled load (``benches/loop.py --cwire 3e-16``, about an hour of one core) and writes its lock and spur to the table below, beside the nominal figures of the last whole signoff run in ``build/signoff/mahtix/spec/values.csv`` where that is there. A run that does not lock is written down as it is, with no spur.

.. include:: wire_loads_loop_table.rst
