gm/ID tables
============

The sizing tool reads the small-signal behaviour of nfet_01v8_lvt and pfet_01v8_lvt from tables that ngspice sweeps at every process and temperature of the corner table in ``signoff/ota3.limits.toml``. The supply of a corner does not change a device, so the 21 corners reduce to eleven conditions (tt at 27 C, and tt, ss, ff, sf and fs at -40 C and 125 C), and a corner name such as ``ss_m40_1v08`` selects the condition ``ss_m40``. The models are loaded with the same header that the sign-off tool writes at the top of its run decks (``ngspice.header``).

``make tables`` (or ``serac-miller tables --out build/tables``) writes one compressed ``.npz`` file per device and condition into ``build/tables/`` together with ``index.json``. The tables are not committed. A rebuild is skipped while the key in the index matches, and ``--force`` rebuilds regardless.

Grid
----

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - axis
     - points
   * - L, nfet (um)
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0
   * - L, pfet (um)
     - 0.35, 0.5, 0.75, 1.0, 1.5, 2.0
   * - W per finger (um)
     - 2.0 and 4.5, nf = 1
   * - VGS (V)
     - 0 to 1.32 in 20 mV steps
   * - VDS (V)
     - 10 to 100 mV in 10 mV steps, then 150 mV to 1.35 V in 50 mV steps
   * - VSB (V)
     - 0, 0.2, 0.4

Voltages are magnitudes for both devices, so a pfet with its body at vdd and its source below vdd has a positive VSB. The two widths lie in different W bins of the models (1 to 3 um and 3 to 5 um), and every finger of the design is exactly one of them.

Quantities
----------

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - name
     - unit
     - meaning
   * - gm_id
     - 1/V
     - gm/ID at the terminals
   * - id_w
     - A/m
     - drain current per metre of width (1 A/m is 1 uA/um)
   * - gds_id
     - 1/V
     - gds/ID at the terminals
   * - cgg_w
     - F/m
     - gate capacitance per width, intrinsic plus the overlap terms cgso, cgdo and cgbo
   * - ft
     - Hz
     - gm/(2 pi cgg)
   * - cgd_w
     - F/m
     - gate-drain capacitance per width, cgdo minus the intrinsic cgd
   * - cdd_w
     - F/m
     - drain capacitance per width, intrinsic cdd plus cgdo and the drain junction
   * - vth
     - V
     - threshold voltage reported by the model
   * - vdsat
     - V
     - saturation voltage reported by the model
   * - gmb_id
     - 1/V
     - gmb/ID at the terminals

The kit subcircuits put a sheet resistance in series with source and drain (rsh times nrs and nrd), and ngspice reports gm, gds and gmb at the internal nodes. The tables divide them by 1 + (gm + gmb) Rs + gds (Rs + Rd), with Rs and Rd taken from the drop between terminal and internal bias of each instance, so that they agree with an AC run at the terminals. The capacitances use the ad, as, pd and ps of the kit subcircuit, which default to zero, so the drain junction term is only what the model gives without a drawn diffusion. The overlap terms are taken at their zero-bias values. An AC run of nfet L 0.5 um, W 2 um at VGS 0.7 V and VDS 0.6 V (tt) gave a terminal Cgg 0.5 % below cgg_w.

Lookup
------

``gmid.Tables(folder).lookup(kind, corner, l, w, vgs, vds, vsb)`` returns every quantity at one point and ``flagged``. Along VGS and VDS the tables are interpolated with a monotone cubic (PCHIP), id_w on a logarithmic scale, and along VSB linearly. ft is computed from the interpolated gm_id, id_w and cgg_w. An L on the grid is used as it is. An L between two grid lengths is interpolated only when both grid lengths and the asked L fall in the same model bin, the capacitances linearly in L and the other quantities linearly in 1/L. A point outside the grid, a width other than the two table widths and an L across a bin edge raise ``TableError``. Nothing is clamped.

The sizing loops use ``stages.Interpolated``, a faster lookup at grid lengths only: linear in VSB and VGS with id_w on a logarithmic scale, and linear in VDS with the current and gm, gds and gmb per width (not their ratios to the current) on a linear scale. In the first VDS bins, where the triode devices of the mirror sit at 10 to 20 mV, gm/ID and gds/ID change by a factor of two across a bin, and interpolating the ratios gave gds 6 % high and ID/W 6 % low at nfet L 0.35 um, VGS 0.6 V, VDS 15 mV (against an ngspice run of the same device). ``tests/test_gmid.py`` holds the sizing lookup within 2 % of a plain device at two such points.

``vgs_for(kind, corner, l, w, vds, vsb, quantity, value)`` gives the VGS at which id_w or gm_id reaches a value. gm_id is searched above its peak only. The value must be crossed exactly once on the searched part of the curve.

``serac-miller gmid nfet_01v8_lvt --l 0.5 --vgs 0.7 --vds 0.6 --corner ss_m40_1v08`` prints every quantity as ``name = value unit`` (``--w``, ``--vsb`` and ``--tables`` are optional).

Model bins
----------

The models are binned in L and in W per finger, and the bin edges are read from the model cards of ``models_fet.spice`` at build time. A quick run with ``showmod`` showed that ngspice puts a length exactly on an edge into the upper bin (L = 0.5 um takes the 0.5 to 1 um bin), and ``tests/test_gmid.py`` repeats that run. With the grid above, L interpolation is possible in these ranges only:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - device
     - L ranges that can be interpolated (um)
   * - nfet
     - 0.25 to 0.35, 0.5 to 0.75, 1.0 to 1.5
   * - pfet
     - 0.5 to 0.75

Flags
-----

The build lists every place where the kit's models misbehave, and ``serac-miller tables`` prints them. Each flag names the device, the condition, the place, what was found and its size.

* id_w not rising with VGS, where id_w is above 1 nA/um.
* gm_id rising by more than 1 % from one VGS step to the next above its peak.
* A jump of more than 5 % in gm_id or in id_w times L between a bin edge inside the grid and a probe length 1 % below it, at the same bias and above 1 nA/um. The probe lengths are swept and recorded in the index, and are not used for lookups.

``lookup`` returns ``flagged: True`` when the point lies on a VGS step that was flagged at a neighbouring grid point, or within 1 % of a flagged bin edge.

Cache key
---------

The key is the SHA-256 of the grid (including the bin edges, the probe lengths and the conditions), a format number, and the SHA-256 of every file in the model header of each process. Files included by those files are not hashed. ``Tables`` refuses an index whose key differs from the one computed from the kit on this machine, and a table file written for another key.

Second simulation
-----------------

``tests/test_gmid.py`` simulates single devices in their own decks (``tests/cases/gmid_nfet_point.sp`` and ``gmid_pfet_point.sp``) and requires gm/ID, ID/W, gds/ID and Cgg/W from an op and AC run within 2 % of the lookup. The points are nfet L 0.5 um, W 2 um at tt (VGS 0.7 V and VDS 0.6 V on the grid, VGS 0.71 V and VDS 0.625 V off it), nfet L 0.3 um at VGS 0.55 V, VDS 45 mV and VSB 0.1 V (an interpolated length), and pfet L 0.5 um, W 4.5 um, VSB 0.2 V at ss_m40 (VGS 0.75 V and VDS 0.6 V, then VGS 0.73 V and VDS 0.575 V).
