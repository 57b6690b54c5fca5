Design review
=============

Before any design work the plan was worked through concrete cases at the
worst corner and with real loads. Every fault that could be shown is listed
here with its failing case, the fix that went into the plan, and the test or
run that covers it. A step number is a step of the order of work in the
uc-slices architecture. Where the covering test comes with a later step, the
row says so and the item stays in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Sizing from Vswing = Ibias R/2 gave 240 uA into 2.5 kOhm. A branch that
       takes the whole tail then drops 0.60 V, well over the 0.40 V maximum,
       and a two-level stack needs 1.15 V at the slow corner where only
       1.08 V is there. The hand delay is off by a factor of 2 from what the
       replica loop builds.
     - high
     - Vsw = Ibias R, because a switched branch carries the whole tail. The
       design point is 120 uA, 2.5 kOhm and 0.30 V.
     - The ucml_buf_swing spec row at typ and slow. ``make hand`` in CI,
       which sets the extracted char table's swing and delay at typ beside
       Ibias R and 0.69 R C_L and fails past 30%, with its tests in
       ``tests/test_hand.py``. ``doc/sizing.md`` shows both equations beside
       the extracted swing at typ and slow.
   * - DR-2
     - An 8 fF load is less than one gate of the next stage. ucml_buf drives
       three gates per side, about 18 fF, so a 20 ps edge cannot be had and
       more current does not help, since the gates grow with it.
     - high
     - The load is taken per net from the lane netlist. The lane's rate is a
       reported figure with a stretch row and gates nothing.
     - For ucml_buf's own output, the char bench loads it with three pairs
       and the wire. ``benches/slice_1.sp`` measures the lane on the
       extracted slice at typ and slow for slice_1_swing and the stretch row
       slice_1_rate (4.11 and 3.76 Gb/s in the CI run of ee8e7cf). The swing
       row misses and stays pending (spec:slice_1_swing).
   * - DR-3
     - In ucml_dly, FAST = SLOW = 1 sends twice the tail into the load (a
       0.60 V swing, or a saturated load), and FAST = SLOW = 0 leaves both
       outputs at VDD, so Q = QN.
     - high
     - Two half tails, one steered by FAST and one by SLOW, so the output
       always switches the whole Ibias. Settings 00 and 11 both give the
       interpolated delay.
     - The rows ucml_dly_swing_fast, ucml_dly_swing_slow and
       ucml_dly_swing_mid at typ and slow, which the extracted cell meets
       with 0.31 V to 0.34 V (``doc/datasheets/ucml_dly.md``). Logic with
       levels at every FAST and SLOW vector waits for ucml_dly's Verilog
       model and stays pending.
   * - DR-4
     - With VDD absent, ls_up's latch powers up in either state. Once ISO is
       released with VDD dead, ENECHO shows that state and can read 1 for a
       lane without power. Waiting for a "VDD good" before releasing ISO is
       circular.
     - high
     - A weak default pull-down on the output and a weak pull-up on the
       opposite node, sized to lose against the input devices at VDD 1.08 V
       and VDDH 3.6 V. The power-up order is fixed in the plan.
     - The rows ls_up_off_from_high, ls_up_off_from_low (ENECHO must read 0
       with VDD at 0 V) and ls_up_contention at typ and slow on the
       extracted ls_up, in ``signoff run``. The defaults as built are those
       of R2-1 and the last review section.
   * - DR-5
     - An NWell tie under the middle rail of an 18-track cell shorts VDD to
       VDDH through the island. A moat of 1.8 um from the cell edge leaves
       1.56 um to a kit neighbour whose NWell overhangs by 0.24 um, which
       NW.b1 flags.
     - medium
     - No NWell tie under the middle rail. The island stays at least 2.04 um
       from each side edge, and our own NWell overhangs by the kit's 0.24 um.
     - The ``[tall]`` table of ``ucslices/template.toml`` holds the rule,
       and ``TallFrame`` refuses a device row that breaks it
       (``tests/test_tall.py``). signoff's drc, lvs and abutment of ls_up and
       iso_lo, and the drc of the routed echo block, pass. iso_hi is not
       drawn yet.
   * - DR-6
     - A lane draws about 1.7 mA, and a 0.44 um Metal1 rail may carry
       0.44 mA at the kit's 1 mA/um. The rail shared by two flipped lanes
       carries twice that, and its drop over 165 um eats the headroom margin
       at the slow corner.
     - high
     - Metal3 straps over the MCML rails, fed from vertical block straps at a
       pitch that keeps each segment under its limit. The rail drop is part
       of the headroom budget.
     - The straps and tracks of ``ucslices/template.toml`` and
       ``tests/test_template.py``. Our own current-density check over the
       lane's supply network (``python -m ucslices density``,
       ``tests/test_density.py``) and the rail drop in ``doc/headroom.md``,
       on fixtures of the drawn cells and, through ``make density`` in CI,
       on the routed one-lane slice (largest ratio 0.378 at fast).
   * - DR-7
     - build and char wrote straight into the committed lef/ and lib/, so CI
       overwrote the committed views before they were compared, and a stale
       LEF could ship.
     - high
     - Every command writes under build/ only. ``make views`` copies the
       views into the committed folders, and CI never runs it.
     - signoff's rebuilt check, which compares each committed view with the
       one CI has just built, and ``make views``.
   * - DR-8
     - The lane slice target of 650 um2 is less than the plan's own devices
       take: about 625 um2 of MCML fingers at the first sizing plus 305 um2
       for seven double-height crossing cells.
     - medium
     - The target is restated as 900 um2 for one lane with its own crossing
       cells. MCML blocks may raise their NWell edge, because they never abut
       kit cells.
     - The specification's goal on slice_1.area_um2 and ``doc/area.md``,
       which sets every cell beside its minimum-rule variant and its
       nearest kit cell. The one-lane slice measures 962.28 um2 against
       900 um2 and stays pending (goals:slice_1.area_um2).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - ls_up's default devices are always on. With A = 1 the weak
       pull-down (gate at VDDH) conducts through the on latch PMOS and the
       weak pull-up fights the input pull-down: 13.4 uA from VDDH at typ
       (case1_static.sp), 134 times the specification's 100 nA. The devices
       are already at the edge of the hv models' range.
     - high
     - ls_up: the default devices are off while VDD is present and on once
       it is gone, and the VDD sensing counts toward ls_up_static. The
       limits stay as they are.
     - ls_up_static and the ls_up_off rows at typ and slow on the
       extracted cell: 6.4 nA (typ) and 9.8 nA (slow) from VDDH. The
       defaults are switched by a diode stack instead of a sensor (see
       the last review section).
   * - R2-2
     - As stated the case did not hold: loads sized for 2.5 kOhm at ss with
       VBP at 0.30 V swing 0.31 V to 0.34 V with a 5% tail offset
       (case2_swing.sp). The run showed the real hazard: if the replica
       amplifier cannot take VBP below 0.30 V, ucml_buf swings 0.70 V at
       the slow corner, where its loop wants VBP at 0.105 V.
     - high
     - ucml_buf's loads stay in triode at full swing with VBP near VSS.
       ucml_bias: the VBP amplifier reaches 0.10 V at ss and 125 C.
     - Our own spec row ucml_buf_swing_offset (0.25 V to 0.40 V at typ and
       slow) on a copy of the cell whose tail is 5% above the replica's.
       The amplifier's range comes with ucml_bias and is pending.
   * - R2-3
     - ls_up sinks its contention current through input A, and every bench
       drove A from an ideal source. At ss and 125 C a 3.2 kOhm driver lets
       A rise 0.10 V, and the study cell's edge goes from 1.40 ns to 2.40 ns,
       past the 2 ns limit. Wider pull-downs do not help (case3_driver.sp).
     - medium
     - ls_up_contention drives A from ls_dn's output inverter on both
       edges, and ls_dn's output pull-down is sized together with ls_up's
       complement pull-down. The datasheet states the weakest driver.
     - ls_up_contention on that bench. Pending with ls_up and ls_dn.
   * - R2-4
     - The contention bench missed low VDD at -40 C. The hv NMOS threshold
       rises 0.086 V from 125 C to -40 C, and the smallest pull-down that
       still switches grows by 36% to 89% for mos_ss and mos_sf
       (case4_cold.sp).
     - medium
     - ls_up_contention also runs at -40 C with VDD 1.08 V and VDDH 3.6 V,
       for mos_ss and mos_sf, against the same 2 ns limit.
     - Our own row ls_up_contention_cold (VDD 1.08 V, -40 C) at typ and
       slow, that is tt and ss. mos_sf at -40 C waits for the corners
       configuration and stays pending.
   * - R2-5
     - The ENECHO bench never removed VDD while the latch held a 1. A study
       cell without its weak pull-up passes the ramp bench from both states
       but holds X at 3.22 V 1 us after VDD and A are lost
       (case5_vdd_loss.sp).
     - high
     - The ENECHO bench also starts with VDDH up, VDD on and A = 1, ramps
       VDD and A to 0 with ISO released, and applies the 0.33 V limit
       1 us later.
     - ls_up_off_from_high, which is the higher of the VDDH ramp and this
       run, at typ and slow on the extracted cell.

The study decks are in ``tests/cases/review2/`` and ``doc/review2.md``
gives every figure with the deck and corner that made it. They run on a
schematic ls_up drawn as the plan describes it, not on the cell to come.

Review of the amended plan
--------------------------

The plan as amended by the rows above, the template values and ucml_buf as
built was worked through again by one reviewer who saw only the plan, the
statement of work and the amendments. The scratch decks stay under
``build/review3/`` and are not kept, so each case names the figure that its
run gave.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Five ucml_buf-sized stages, each loaded with three pair gates and
       2 fF, keep 0.24 V of a 5 Gb/s 1010 swing after one stage and 0.08 V
       to 0.11 V after five. With a 72 ps stage delay the 10 to 90% edge is
       about 230 ps, longer than the 200 ps bit. At slow, 0.25 V holds only
       up to about 2 Gb/s. A narrower pair or twice the current at half R
       does not change that.
     - high
     - None in sizing. The slice_1_swing row asks for the swing at
       5 Gb/s, which the statement of work gives as context only. The lane
       reports its swing at 2, 2.5 and 5 Gb/s, and the miss is listed until
       the row is settled with the customer.
     - slice_1_swing with a 1010 pattern at 2, 2.5 and 5 Gb/s at typ and
       slow, once the lane is tiled. Pending.
   * - R3-2
     - A 4 um by 0.25 um tail on a 2.4:1 mirror moves 60 to 110 uA per volt
       of Vds. At slow it gives 102 uA in ucml_buf (Vds 0.38 V) and 96 uA
       in a two-level gate (Vds 0.30 V), where the swing falls to 0.259 V.
       A larger ratio lifts slow but puts fast at 135 uA.
     - high
     - Tails and the mirror diode as equal fingers at L = 1 um with the
       same W/L (for example 19.2/1 and 8/1), which holds 113 uA to 128 uA
       over Vds 0.3 V to 0.6 V at every corner. The area report counts the
       larger tail.
     - ucml_bias_tail measured in ucml_buf and ucml_xor2 at every corner,
       with each tail's current and Vds in ``doc/headroom.md``. Pending with
       ucml_bias.
   * - R3-3
     - A five-transistor NMOS-input OTA with an output stage cannot serve
       every corner: a strong stage pins VBP near 0 V and leaves 0.08 V to
       0.12 V of replica drop, a weak one stalls at 0.27 V at slow, and where
       it settles the loop has -44 degrees of phase margin, because the OTA
       output is a second high-impedance node.
     - high
     - A current-mirror OTA whose only high-impedance node is VBP. It
       settles at 0.32 V, 0.16 V and 0.50 V (typ, slow, fast) and has 70 to
       82 degrees of margin with 0.5 pF on VBP, so ucml_tap carries about
       0.4 pF on VBP, well above the 20 fF of its row.
     - The ucml_bias AC bench at typ, slow and fast with the extracted lane
       and tap load, and a DC run at slow that shows VBP at 0.10 V. Pending
       with ucml_bias and ucml_tap.
   * - R3-4
     - The VDD sensing node of ls_up conducts its pull-up current whenever
       VDD is present. An hv PMOS pull-up gives 26.5 uA (typ) to 42.8 uA
       (fast) per square, so staying under 90 nA needs 295 to 476 squares
       of channel inside the VDDH island. That puts ls_up at 54 um2 to 67 um2
       before its latch is drawn, over the 50 um2 goal.
     - medium
     - The sensor is sized in ls_up's design before layout, and one sensor
       per block is weighed against one per cell. The area goal is the
       specification's and stays.
     - ls_up_static at typ and slow on the extracted cell (the fast corner
       waits for the corners configuration). The sensor became three
       minimum devices, yet ls_up still takes 15 sites, 54.4 um2, because
       of the thick-oxide well rules (``doc/area.md``), so the
       ls_up.area_um2 goal stays pending.
   * - R3-5
     - Each MCML block has one differential pin pair per edge. ucml_mux2
       takes D0 from ucml_and2 by abutment, so D1 from ucml_buf has no pin
       to meet, and its route would cross ucml_xor2 and ucml_and2 with no
       track kept for it.
     - medium
     - A differential feed-through on Metal3 in ucml_xor2 and ucml_and2,
       between the VBN and VBP tracks, and D1 pins on ucml_mux2 at the same
       height. The template gets the feed-through tracks before those cells
       are drawn.
     - LVS of the tiled slice_1 core and the lane benches on it. Pending
       with the lane slice.


Review of ls_up as designed
---------------------------

ls_up's always-on defaults (R2-1) were replaced by a default pull-up on QB
through two diode drops and a device whose gate is VDD, which runs in weak
inversion while VDD is present and lifts QB once VDD is gone, with the
weak pull-down on Q gated by QB and X taken from an output inverter. That
changes the plan's ls_up, so the change went through one more reviewer who
saw only the plan, the statement of work and the change. The study decks
are in ``tests/cases/review4/``, and ``tests/cases/review4/run.sh`` runs
them with 2 fF on each latch node (about two minutes, not part of CI). A
real driver in these decks is an sg13_lv inverter of 0.74 um and 1.12 um on
A, and the load is 10 fF and an hv inverter on X.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - With the real driver on A, the slower edge (X falling) took 2.00 ns
       at ss, 125 C, VDD 1.08 V and VDDH 3.6 V, at the 2 ns limit. The
       change's 1.24 ns came from an ideal source (weak.sp).
     - medium
     - MN1 and MN2 widened from 2 um to 3 um, and MP2 shortened from 1 um
       to 0.7 um so that QB rises faster when A falls. The same deck gives
       1.41 ns (ss, 125 C), 1.08 ns (ss, -40 C) and 0.95 ns (sf, -40 C).
     - ls_up_contention and our own row ls_up_contention_cold at typ and
       slow on the extracted cell, with an ideal source. The real driver
       waits for ls_dn (R2-3) and stays pending.
   * - R4-2
     - With A = 1, VDD at 1.08 V and VDDH at 3.6 V at 125 C, the diode
       stack draws 239 nA (tt) and 506 nA (ff) from VDDH, over the
       specification's 100 nA. ss at the same point gives 92 nA
       (static.sp).
     - medium
     - None in the cell. The specification's corners never pair 125 C with
       VDDH at 3.6 V, and both fixes that were tried fail elsewhere: a
       third diode leaves X at 3.0 V with VDD at 0 V at ss, -40 C and
       VDDH 3.0 V, and MPS3 at L = 2 um still gives 106 nA at tt. The
       datasheet states the current at that point.
     - ls_up_static at typ and slow on the extracted cell. The hot, high
       VDDH point stays open (review:R4-2).
   * - R4-3
     - X, and so ENECHO, reads 1 while VDD is stuck part way. Started
       high, X holds its 1 with VDD at 0.55 V and above (tt, 25 C and ff,
       -40 C) and falls with VDD at 0.50 V and below (resid.sp at tt,
       resid_i.sp at ff). A power switch stuck near 0.6 V passes the
       controller's ENECHO check although the lane cannot work there.
     - medium
     - The trip level is measured (trip_vdd_v of the ls_up_off bench, a
       slow VDD ramp with A = VDD) and stated on the datasheet. A VDD-good
       detector is outside this cell.
     - ls_up_off's trip_vdd_v at typ and slow, recorded and printed. The
       specification has no limit for it, so it stays open
       (review:R4-3).
   * - R4-4
     - VDDH draws far more than its static current while VDD is between
       about 0.5 V and X's switching level, most on a rising VDD with
       A = VDD.
     - low
     - Stated on the datasheet, without a figure.
     - No run gates it.
   * - R4-5
     - VDDH ramped over 1 ms with VDD at 0.3 V and A = VDD: X follows VDDH
       up to 2.0 V and falls only once VDDH passes 2.06 V (tt, 25 C,
       pwrup_t.sp), so ENECHO could pulse if ISO were released.
     - low
     - ISO is asserted from VDDH power-on, before any lane is powered. The
       datasheets of ls_up and iso_lo and ``doc/cell_rules.md`` say so.
     - iso_lo's logic (X = 0 whenever ISO = 1) in signoff's logic check.
   * - R4-6
     - The plan still describes the always-on defaults, and its ENECHO
       bench runs through iso_lo while the change ran ls_up alone.
     - low
     - ``doc/cell_rules.md`` and the ls_up datasheet describe the cell as
       built. ls_up_off now drives an iso_lo from each ls_up with ISO
       released and prints ENECHO (echo_from_high_v, echo_from_low_v,
       echo_loss_v).
     - ls_up_off at typ and slow.

Review of the MCML design point
-------------------------------

The design point of ``doc/speed.md`` (0.34 V on a 120 uA tail, 4 um
pairs, a 12-finger tail on a 5-finger diode, and ucml_buf2 at twice the
drive on net F) went through one more reviewer who saw only the plan, the
statement of work and that document. The reviewer's deck writers are in
``tests/cases/review8/`` (each writes its decks into the current folder;
run them there with the kit's ``.spiceinit``). Every case ran on schematic
devices with the ideal bias fixture of the change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The loop needs VBP at 0.141 V (slow), 0.311 V (typ) and 0.493 V
       (fast). A five-transistor NMOS-input OTA with its inputs at
       VDD - 0.34 V stops at 0.402 V at slow (ota.py), and a PMOS-input
       one gets 1.26 uA of its 10 uA tail there (otap.py).
     - high
     - ucml_bias's amplifier is a two-stage one with a common-source
       output, or has level-shifted inputs, and its output range is
       benched at all five corners. This sharpens R2-2 and R3-3.
     - The ucml_bias rows and a DC run at slow showing VBP at 0.14 V.
       Pending with ucml_bias (review:R5-1).
   * - R5-2
     - Mismatch between a gate's load and the replica's moves the swing
       out of 0.25 V to 0.40 V: 60 samples of the kit's mismatch model at
       fast give 0.239 V to 0.546 V, 9 of them above 0.40 V (mc.py). The
       conducting load is only 0.077 V from saturation at fast, and a load
       13 mV weaker than the replica's gives 0.407 V with no tail offset.
     - high
     - None yet. A resistor load (rppd) with a small PMOS trim, or loads
       kept further from saturation, would hold the swing. The
       specification's rows judge nominal devices, and its Monte Carlo of
       tail mismatch is for the next release.
     - A mismatch row with samples on ucml_buf's bench, once the load is
       chosen. Open (review:R5-2).
   * - R5-3
     - VBN and VBP are referred to ucml_bias's own rails. A gate whose VSS
       sits 4 mV higher gets 107.9 uA at slow, and one whose VDD sits
       15 mV lower swings 0.413 V at fast (gen.py, tol_* decks). The plan
       budgets 0.05 V of rail drop.
     - high
     - ``doc/headroom.md`` gets a limit on the rail offset between
       ucml_bias and each gate (under about 4 mV on VSS and 5 mV on VDD),
       or the bias travels as currents to local diodes in ucml_tap.
     - The rail drop of the lane's supply network in ``doc/headroom.md``,
       1.7 mV on the routed one-lane slice. Pending until ucml_bias and a
       four-lane block exist (review:R5-3).
   * - R5-4
     - The nominal tail is 111.2 uA at slow and 129.5 uA at fast, so the
       108 uA to 132 uA band leaves little for mismatch: 10 of 60 samples
       exceed 132 uA at fast and 8 of 60 fall under 108 uA at slow (mc.py).
     - medium
     - The row is the specification's and judges nominal devices. A tail
       cascode would hold the drain at the diode's voltage.
     - ucml_bias_tail once ucml_bias exists. Open (review:R5-4).
   * - R5-5
     - ucml_buf2 draws 259 uA at fast, so two of them under one shared
       rail of flipped lanes carry 518 uA, over the 440 uA of a 0.44 um
       Metal1 rail.
     - low
     - Vias from the Metal3 strap to the rail along ucml_buf2, and both
       lanes counted in the current-density check.
     - The current-density check of the lane slice. On two flipped lanes
       of the drawn cells at fast, the shared Metal1 rail reaches 0.98 of
       its limit when fed at one end and 0.53 when fed at both
       (``doc/headroom.md``). ``make density`` holds the routed one-lane
       slice to the kit's limits in CI (largest ratio 0.38 at fast). The
       shared rail of two lanes waits for the four-lane block
       (review:R5-5).
   * - R5-6
     - The change's decision paragraph gave ucml_buf2 as 120 uA and
       0.145 mW against its own table's 240 uA and 0.29 mW, and the plan
       still gives 0.30 V, 2.5 kOhm and a 0.90 V headroom sum (0.94 V at
       0.34 V).
     - low
     - ``doc/speed.md`` corrected, and its last section states the plan's
       figures as they stand at the new point.
     - ``doc/speed.md`` and ``doc/sizing.md``.

Findings while building
-----------------------

These came from our own runs rather than from a review of the plan. They are
kept here with the same columns, since each one changed a drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - ucml_buf at the 0.34 V point, as first drawn, ran AN across the tail
       on Metal3 between the VBN and VBP tracks and ZN over the loads, with
       A and Z short. AN coupled 1.0 fF into VBN and 1.0 fF into VBP with
       no partner from A, so every edge kicked VBN by about 3.5 mV in the
       char deck. The tail current sagged and recovered over about 1 ns,
       and ZN fell in 336 ps against Z's 189 ps (``make hand`` stopped at
       +36%). Deleting those two capacitors from the extracted netlist
       brought both falls together. ucml_xor2 (AN 5.8 fF on VBP, FEED
       6.0 fF on VBN) and ucml_dly (up to 5.4 fF) are drawn the same way.
     - high
     - ucml_buf and ucml_buf2 put both halves of the pair at the left, so
       the inputs stay short, and take Z and ZN across the tail as a pair
       on the data tracks' heights, twisted twice so that each spends about
       half its length beside each bias track. ucml_xor2 now has both top
       pairs at the left, the S2 pair on a string of its own, so that A and
       AN reach their gates on Metal2 lines over the pairs and never run
       beside a bias track, while Z and ZN keep their Metal2 and Metal1
       routes over the loads and the tail node, and FEED and FEEDN swap
       tracks twice inside the cell on Metal2 rungs. ucml_dly runs A and
       AN, and Z and ZN, on the data tracks with one twist on the inputs
       and two on the outputs, the net on the middle track (M or CS)
       hopping under each jog on Metal2, and both nets of each pair start
       and end their Metal3 at the same column.
     - ``python -m ucslices balance``, run by ``make hand`` in CI, which
       reads every extracted MCML cell, sets the coupling of each
       differential pair into VBN and VBP against the cell's tail gate
       capacitance and fails past a 2 mV kick, with its tests in
       ``tests/test_balance.py``. After ``signoff extract``,
       ``python -m ucslices balance ucml_xor2 ucml_dly`` gives a worst
       kick of 1.37 mV in ucml_xor2 (A/AN on VBP, from 42.8 mV) and
       0.87 mV in ucml_dly (Z/ZN on VBN, from 25.5 mV), with the tail
       gates taken as R6-6 gives them.

Review of the balance rule
--------------------------

The rule of B-1 and its check went to a fresh reviewer with the plan and the
statement of work. The reviewer's decks are not part of the project; each
figure below is the reviewer's, on a schematic ucml_buf at the design point,
so only differences between its cases carry over.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - VBP is judged against the cell's VBN gate capacitance, but a buffer
       puts only 11.1 fF of load gates on VBP against 54.2 fF on VBN, and
       1 mV on VBP moves the low level by 3.2 mV. With 1 fF of imbalance
       on VBP and only the lane's gates holding it, VBP moves 4.2 mV and
       the low level 8.3 mV for the loop's time constant. The char
       fixture's 1 pF hides it (0.28 mV).
     - high
     - The VBP capacitance that ucml_bias and ucml_tap give a lane becomes
       a template figure, the check reads it, and the fixture uses it.
     - Open until ucml_bias and ucml_tap exist (review:R6-1).
   * - R6-2
     - The limit is per pair, not per cell or lane. In ucml_xor2 at POL = 0
       the A, FEED and Z pairs are in phase, so three passing pairs add
       up. Five buffers on one bias with every pair at the limit in one
       sense raise VBP by 18.7 mV and the fifth stage's swing from 0.281 V
       to 0.334 V.
     - high
     - A signed sum over every pair of the extracted slice, for each mode
       setting, on each line's real capacitance, with a limit on the
       swing change.
     - Open until ucml_bias and ucml_tap exist (review:R6-2).
   * - R6-3
     - Between VBN and VBP there are three Metal3 tracks (1.26, 1.68 and
       2.10 um). A cell that carries the feed-through on two of them and
       twists its own outputs there needs a second rung in that span.
     - high
     - ucml_xor2 keeps its outputs untwisted and short, crossing only the
       feed-through, which it twists twice on Metal2 rungs, and meets the
       limit (1.37 mV). ucml_and2 and ucml_mux2 must do the same or the
       template gets another track pair.
     - ``make hand`` (balance) for ucml_xor2. Open for ucml_and2 and
       ucml_mux2, which are not drawn (review:R6-3).
   * - R6-4
     - The crossing costs delay: the reviewer's schematic buffer went from
       72.3 ps to 80.8 ps with 5 fF more a side, against 0.69 R dC =
       8.6 ps, and its eye at slow from 2.32 to 2.05 Gb/s.
     - medium
     - Each cell's own output capacitance and delay stay in the CML table,
       beside 0.69 R C_L in ``make hand``. The extracted ucml_buf went from
       72.4 ps to 76.7 ps at typ, with self_ff from 9.1 fF to 14.9 fF
       (``doc/sizing.md``, Layout).
     - The CML table and ``make hand``.
   * - R6-5
     - The plan's ucml_tap bias decoupling would absorb most of a kick:
       200 fF on VBN and 500 fF on VBP take the reviewer's 1 fF case from
       4.2 mV to 0.49 mV on VBP, for about 60 um2 of MOS capacitance a
       lane.
     - medium
     - Size ucml_tap's decoupling from the lane sum of R6-2, with the VBP
       capacitor to VDD, and run it through the loop's AC bench.
     - ucml_tap_decap and ucml_bias_phase_margin once those cells exist.
       Open (review:R6-5).
   * - R6-6
     - The check took two thirds of Cox W L for a tail gate, 61.6 fF for
       12 um by 0.5 um, where the model gives 48.1 fF at the tail's bias.
       The single-ended 20% to 80% fall also overstates what an imbalance
       does to the differential crossing, which moved only 2.1 ps in the
       reviewer's 1 fF case.
     - medium
     - The check now takes 0.52 of Cox W L from the model's Cgg, and its
       test compares one kick with a simulation of a mirror and a tail
       (ratio about 1.0, bounds 0.7 to 1.4). The edges remain in the CML
       table beside the delays, which are the crossing.
     - ``tests/test_balance.py``.
   * - R6-7
     - Every edge kicks VBN by 1.3 mV through the tail's gate-drain
       capacitance whatever the pairs do, and in a lane VBP sits 3.0 mV
       higher under 1010 at 5 Gb/s. The balance check cannot see either.
     - medium
     - A transient bench on the extracted lane with ucml_bias and ucml_tap
       that reports the peak and mean bias shift.
     - Open until ucml_bias and ucml_tap exist (review:R6-7).
   * - R6-8
     - The pair list missed ucml_dly's inner pair M/MN, and a renamed net
       would have read as no coupling. ucml_and2's dummy pair and
       ucml_mux2's D0/D1 are not listed. The swing is the design's 0.34 V,
       not the specification's 0.40 V.
     - low
     - M/MN added, and a pair net missing from the netlist fails. The
       other pairs come with their cells.
     - ``tests/test_balance.py``. Open for ucml_and2 and ucml_mux2
       (review:R6-3).
