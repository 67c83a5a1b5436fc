Design review
=============

The review of the plan found ten faults before any design work, and one more (11) was found afterwards with a behavioural model of the stage. The review of the change to 75 fF units added findings 16 and 17. We keep one row per finding here, with the test or run that covers it. A cover marked "not built yet" belongs to a part that does not exist in the repository, and its row is in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 25 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The output common mode followed the load's VGS and rhigh, about 0.41 V to 0.79 V over the corners, which pushes an output device into triode at ±FS/2.
     - serious
     - A second-stage common-mode amplifier compares the sense midpoint with VCMO and drives the NMOS load gates, with an Icm trim current. The VCMO port is back. Output devices are sized for VDsat_p + VDsat_n ≤ 0.40 V at ss_hot.
     - Row ota_cm_error of signoff/nss_mdac.toml (bench ota_loop, every corner). benches/ota/headroom.py prints VDS − VDsat of every OTA device at both output extremes and every corner on the schematic, and fails if the output pair needs more than 0.40 V of VDsat at ss_hot (its own checks in tests/test_headroom.py). The MDAC's settling bench drives residue steps of ±FS/2 through the DAC path and through the input path, and its gain bench reads ±FS/2 outputs from ±FS/8 inputs, both with our row mdac_cm_error on the output common mode at every amplify end; they run on the extracted MDAC (doc/nss_mdac.md).
   * - 2
     - The rhigh sense resistors and the load gates put a pole below the crossover of both CM loops, so the margin could be negative.
     - serious
     - Every sense resistor in the OTA is bypassed by a cap_cmim. The bench probes both CM loops and reports the smaller margin.
     - Row ota_cm_phase_margin (bench ota_loop, every corner). tests/test_cm_loops.py computes both loops from the schematic's operating point and the kit's R and C (gatra.sizing.cm_loops) and holds loop gain, crossing and margin against the bench at tt; the test works on the schematic, not on extracted R and C. The bypass caps are 100 fF, less than twice the sense-node capacitance once the rhigh body is counted, and the row holds the margin instead. The power-up transient is not built yet.
   * - 3
     - A noise-free SNDR loop reads about 2 dB high at ff_hot and can pass a stage that fails 66 dB.
     - serious
     - The loop adds white input-referred noise at a level taken at each corner from the measured capacitances and the OTA's noise.
     - The noise relation exists (gatra.sizing.nss.input_noise, tabled in doc/sizing.md: 76.4 uVrms in band at 27 C with 75 fF units, after 93.6 uVrms with 50 fF units, with the OTA's channel-noise factor taken as 1). The sndr bench, its pytest case and the transient-noise comparison are not built yet.
   * - 4
     - The loop and the transitions bench start with an empty CB and no delayed code. A loop model fell from about 78 dB to as little as 50 dB that way.
     - serious
     - Warm-up periods before the record, state carried from the previous period, and the first two periods left out of max_dev.
     - Not built yet (sndr and transitions benches, pytest against the closed form).
   * - 5
     - The planned sign-off time grows about four times on a 2-core machine and was never timed.
     - serious
     - A per-run budget with a 2-core column, and short forms of the long decks.
     - doc/ci_budget.md, with the OTA's run times, one run of CI on two cores before the MDAC benches existed, and the run times of the MDAC's benches on the extracted MDAC on eight cores. The sum of those times puts the nss_mdac sign-off at about 220 core-minutes, so CI does not fit 60 minutes on two cores. The short forms tried (longer time steps) moved figures or stopped on a time step too small and were not taken, and no 2-core run of the laid-out MDAC was made.
   * - 6
     - With capacitors only the summing nodes have no DC path, so the bench's DC gain had no fixed meaning.
     - moderate
     - A noiseless resistor of 10 TOhm or more across each CF, no switches, and β measured at 10 Hz in the same network. On the transistor-level OTA that network alone has no usable operating point, because each input draws about 0.5 pA of gate current in the kit's model (volts across 10 TOhm; benches/ota/README.md names the run) and the DC path also lets the network rest with the OTA off. The bench therefore adds a servo through 1e15 H that closes the differential loop and holds the input common mode at DC, and a common-mode-only 1 uS that stands for the reset below about 110 kHz (benches/ota/README.md).
     - tests/test_ota_loop.py, where a behavioural 60 dB OTA must read 60 ± 0.2 dB at every corner, and rows ota_dc_gain and ota_dc_gain_mc.
   * - 7
     - A patch to a generator leaves the built views as they were, so signoff would not see the fault.
     - moderate
     - Each [[fault]] has a build command that remakes what its patch touches. The Metal2 short is drawn in the layout generator, not in the netlist description.
     - The Metal2 short between BP and CASN, a [[fault]] in signoff/nss_mdac.toml whose build (``make ota nss_mdac``) remakes the OTA and the MDAC, which the faults check shows failing lvs. The guard-ring fault of the specification is built as ring_opened, a command entry in signoff/nss_mdac.toml and signoff/tiles.toml whose build remakes the OTA or the tiles. tail_quarter (``make ota nss_mdac``, must fail spec:settling_error), cf_doubled (``make nss_mdac``, must fail spec:gain_error) and the two MDAC centroid patches (``make nss_mdac``, must fail ``make check-centroid``) are [[fault]] entries of signoff/nss_mdac.toml, each patching the generator or the description and remaking the views from it. The faults check of ``signoff run signoff/nss_mdac.toml`` judges each.
   * - 8
     - Swapping DAC units 3 and 4 leaves the group's centroid in place.
     - moderate
     - Each pair of units that is selected together, (i, 9 − i), is a matched group of its own.
     - gatra/checks/centroid.py (``make check-centroid``, in ``make test``, over build/gds/nss_mdac.gds among others) with its tests in tests/test_centroid.py. The capacitor array generator records every selection pair as a group. Two [[fault]] entries in signoff/tiles.toml plant a moved unit and a swap of units 3 and 4 in the grid's DAC array, and two in signoff/nss_mdac.toml (dac_unit_moved, which moves D1 into the dummy ring, and dac_units_swapped) do the same in the MDAC's arrays. The faults check of ``signoff run signoff/nss_mdac.toml`` judges both.
   * - 9
     - A load error of 0.05 % of VREF is a code-dependent DAC error near −65 dBc.
     - moderate
     - The vref_load_error limit is 0.005 % in the locked limits.
     - Row vref_load_error of signoff/bandgap.toml, with the vref bench's switched-capacitor DAC model (benches/bandgap). On the schematic the row is met at five corners, 0.00236 % at ss_hot at worst (doc/bandgap.md, Figures). The layout is not drawn yet, so the row stays in signoff/pending.
   * - 10
     - The plan had wrong ff_hot PMOS figures, the wrong tightest headroom corner and no offset target for the bandgap's error amplifier.
     - minor
     - The plan's numbers were corrected.
     - The OTA rows at ss_hot. Row vref_value_mc on the bandgap's schematic: 40 samples from the supply ramp (doc/bandgap.md, Figures). The amplifier's sigma(Vos) came out at 0.59 mV over 40 samples, but the kit's npn13G2 area mismatch (10 % sigma a device) was the larger part, so the branches hold 4 and 32 units.
   * - 11
     - Unshaped DAC unit mismatch with 25 fF units failed 66 dB in some draws, and no binding row applied mismatch to the SNDR.
     - serious
     - 50 fF units and a new binding row sndr_mc over 40 mismatch samples. Finding 16 later moved the unit to 75 fF.
     - Not built yet (row sndr_mc and the check of the loop's mismatch path).

Review of the unit change
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 25 8 30 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - With 50 fF units (sigma 0.17 %) and the 93.6 uVrms of the sizing report, a behavioural model with 40 fixed-seed draws, common-centroid selection, 0.8 % gain error and 60 uVrms of reference noise gave a worst draw of 66.0 dB, one of 40 under 66 dB, before settling, the sampling curve and the OTA's static curve were added.
     - serious
     - 75 fF units with every capacitor scaled, in one table (gatra/blocks/capacitors.py) that the loop bench, the sizing and the MDAC read. The OTA is re-sized for the larger network, with Cc and gm1 about 1.5 times larger and the second stage grown with the load.
     - ``signoff run signoff/nss_mdac.toml`` on commit c5c8810: all five OTA rows met in the 75 fF network after extraction at five corners and over 40 samples (gain 60.8 dB at ss_hot, 66.8 dB in the worst sample, margins 59.7 deg and 72.8 deg, CM error 7.1 mV), DRC, LVS and extraction passed and all five faults caught, and our row ota_supply_current at 47.4 uA at ff_hot with IBIAS 2.3 uA and VDD 1.2 V, against 52 uA. doc/sizing.md, regenerated for the table, puts the in-band noise at 76.4 uVrms at 27 C. Row sndr_mc, which holds the stage over mismatch, is not built yet.
   * - 17
     - Eight 75 fF units switching from VSS to VREFP kick the reference's 2 pF by 138 mV, and a buffer sized by its capacitor does not recover at 125 C. The end of the sample phase had no row.
     - serious
     - The buffer is sized by gm (at least 120 uS at ss_hot from a PTAT bias) with 2 pF to 2.5 pF of decoupling, the vref bench's DAC model returns its top plates with the OTA's time constant, and a row of our own holds the error at the end of the sample phase.
     - Rows vref_load_error and our vref_sample_error in signoff/bandgap.toml, at five corners with the DAC model that returns its top plates with 41 ns over the 8→8 and 0→0 code pairs. The follower has 180 uS at ss_hot (7.7 uA), from a ramp transient of the schematic probed at 59 us (a scratch deck, not kept). On the schematic both rows are met at every corner. The first buffer missed both by 2.5 to 4.4 times, through a rise of its filtered gate between kicks, and was changed (doc/bandgap.md, Buffer under the DAC load).
   * - L8
     - The first extraction of the MDAC read a stage gain of 4.31 at tt (7.8 % error, against 4.016 on the schematic) and 4.28 to 4.33 at every corner (``signoff sim signoff/nss_mdac.toml gain --samples 0`` on the first routed layout, not kept). The array ran the Metal4 bottom-plate tracks of different capacitors side by side over whole columns, and the extracted netlist had 107 fF from CA's bottom plates to CB2's and 43 fF from CB1's to CB2's. A waiting CB holds its sample on a floating bottom plate for a whole period, and it took up a share of CA's steps, which shows as a memory of the previous input.
     - ``caps.mim_array`` puts a DUM track on each side of every bottom-plate track, tied to the bottom row of dummies, and with ``shielded`` it puts the named buses first, each with a DUM line below it. The MDAC shields CB1 and CB2 that way, and the top level routes their bottom-plate nets between VSS rails, as it does the summing nodes and the inputs.
     - tests/test_caps.py (no two bottom-plate tracks side by side, the shielded buses). After the change the largest coupling of a CB bottom plate to another stepping net is 9.2 fF (CB1 to CA on the p side) and the gain read 4.0017 on the input path and 3.9762 on the DAC path at tt, 0.595 % (``signoff sim signoff/nss_mdac.toml gain --samples 0 --corner tt`` on the layout before the router's notch fill, which changes no net). doc/nss_mdac.md (Figures) gives every corner.

Cases from the second review
----------------------------

Cases 1 and 4 are carried by the bandgap's benches on its schematic, and each row that carries them waits in signoff/pending for the bandgap's layout. Cases 2 and 3 need the sndr bench, which does not exist yet, and each has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 3 35 42 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Startup latch with offset. The error amplifier's offset can hold the bandgap in a low state, and startup still passes because it compares with the run's own final value and has no mismatch samples.
     - Every vref run starts from a discharged circuit and a supply ramp, and startup fails unless the final value lies within 0.57 V to 0.63 V.
     - Every bench of signoff/bandgap.toml starts from the ramp with no initial guess, and startup prints its figure only inside the window (benches/bandgap/README.md). vref_value_mc runs its 40 samples from the ramp. tests/test_bandgap_start.py starts the bandgap_offset view with the amplifier's offset at +5 and −5 sigma (2.95 mV) at the five corners. The start-up circuit releases at 60 % to 75 % of the final core current (doc/bandgap.md).
   * - 2
     - Sampling distortion not seen by sndr. The loop takes the input sampling as ideal, so a cubic sampling error at ss_cold reaches no row.
     - The extracted stage's sampled charge is measured against input over the whole −1 dBFS range at every corner, and the sndr loop applies that curve.
     - Not built yet (sndr bench)
   * - 3
     - Bandgap noise not in sndr. VREF noise reaches the stage unshaped, and no bench includes it.
     - The extracted bandgap's VREF noise is simulated at each corner with folding, and the sndr loop multiplies it by the DAC code.
     - The noise bench and our row vref_noise (60 uVrms) exist and run on the schematic, where the row is missed at every corner (doc/bandgap.md, Figures). The sndr bench is not built yet.
   * - 4
     - IBIAS_OUT never measured.
     - IBIAS_OUT is measured into an NMOS diode at every corner and over mismatch, with a project row, and the MDAC benches are driven with the current measured at that corner.
     - The MDAC's settling and gain benches run at IBIAS 1.7 uA and the supply current at 2.3 uA (benches/nss_mdac, on the extracted MDAC; doc/nss_mdac.md). The bandgap's vref bench measures IBIAS_OUT into an NMOS diode like the OTA's, held by our rows ibias_out (five corners) and ibias_out_mc (40 samples), both met on the schematic (doc/bandgap.md, Figures). The case holds for the OTA as built: with 1.8 uA in place of 2 uA its differential loop crossing falls from 7.21 MHz to 6.63 MHz at tt and from 5.07 MHz to 4.68 MHz at ss_hot (`signoff sim signoff/nss_mdac.toml ota_loop --schematic --samples 0 --at ibias_current=2u,1.8u` on commit c5c8810), which takes about 0.6 of the time constants left for settling.

Cases found while building the library
--------------------------------------

These came up in our own runs and tests, not in a review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 3 35 42 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Sizes off the kit's 5 nm drawing grid. A gate length of 0.135u put the gate contact on a half grid step, 0.133u was snapped by the PCell while the subcircuit kept 0.133u, and an odd ring box or a 5.803u MIM side drew off-grid shapes. DRC found the off-grid shapes, and LVS the snapped length, but LVS passed the 5.803u MIM because it compares sizes within 1 %.
     - Every size goes through gatra.kit.size, which refuses a size off the grid or under its kit rule with the parameter, the value and the rule. Centres of odd spans are moved onto the grid, and a ring grows an off-grid box outward.
     - tests/test_kit.py, tests/test_primitives.py, tests/test_caps.py and tests/test_resistors.py; the legal odd sizes are cells of signoff/tiles.toml.
   * - L2
     - MIM sides from 1.14u to 2.395u break TM1.a, because the cmim PCell draws TopMetal1 only 1.26 um wide there.
     - cap_cmim sides start at 2.4u, the least side that meets MIM.a, MIM.f and TM1.a.
     - tests/test_caps.py; mim_w2p4u_l2p4u in signoff/tiles.toml.
   * - L3
     - A device drawn without its substrate tie passes DRC and LVS, because the extraction makes the whole substrate one node. Sense resistor r2b with its tap left out and its bulk pin unrouted passed both.
     - Every device tile records its bulk port, every tap is recorded, and every placed device records the net of its bulk. ``make check-rings`` requires a tap of that net in the device's own tile or above it, or a recorded ring of that net around it, and it finds every transistor channel and resistor body in the GDS, so a device drawn without its record fails too.
     - [[fault]] r2b_untied and bulk_record_dropped in signoff/nss_mdac.toml, which must fail ``make check-rings``; tests/test_ring_check.py.
   * - L4
     - An opened guard ring still passes DRC and LVS.
     - Each ring is recorded, and ``make check-rings`` requires its diffusion and its Metal1 to be one closed loop each around the devices it guards, with contacts on every side and corner.
     - [[fault]] ring_opened in signoff/nss_mdac.toml and signoff/tiles.toml; tests/test_ring_check.py.
   * - L5
     - A shield track that stops short of its net's end leaves the end of the net exposed, and no check of signoff sees it.
     - Each shielded net is recorded with its segments, and ``make check-rings`` requires quiet metal along both sides of every segment and a cap across each free end.
     - [[fault]] shield_short in signoff/nss_mdac.toml, where the rails stop one grid step short; tests/test_ring_check.py and tests/test_route.py.
   * - L6
     - A double ring around an nmos (w 2.7u, l 0.33u, 3 fingers) at a clearance of 0.35u broke NW.d six times in signoff DRC, while LVS, extraction and the ring check passed. The ring's n-well band reaches 240 nm (NW.e) inward of its diffusion and the device's Activ lies 85 nm inside its box, so 310 + 240 − 85 = 465 nm is the least clean clearance there. The grid held only 0.5u and never met it.
     - ``rings.guard`` (and so ``double_guard`` and ``guarded_mos``) works out the least clearance from what the guarded instances draw near each side of their box and what the ring draws inward of its diffusion, over Act.b, Gat.d, Cnt.e, M1.b and M1.e for every ring, pSD.b, pSD.d, pSD.j and NW.f for a ptap ring, pSD.d for an ntap ring, and NW.b, NW.d and NW.f for an n-well band. A smaller clearance fails with the parameter, the least value and the rule. For the kit's devices the least values are 0.18u (M1.b) for an nmos in a ptap ring, 0.465u (NW.d) for an nmos in a double ring, and 0 for a pmos in a single or double ring.
     - tests/test_rings.py. The four least-clearance cells of gatra/tiles.py are in signoff/tiles.toml and pass its DRC and LVS. One grid step under the least value, a probe (the check bypassed) failed DRC on M1.b at 0.175u and on NW.d at 0.46u.
   * - L7
     - The centroid test read each group from the members that carry its record. With the record deleted from one instance of the OTA's input pair, it reported group A as 3705 nm off its axis with 1 member, so it caught that case only because the remaining member lay off the axis. A member on the axis could lose its record unseen, and an instance that gained a record went unseen too.
     - Each group's axis record in the GDS declares its member count (``gatra_axis=GROUP AXIS POSITION LAYER COUNT``), and ``make check-centroid`` fails when the drawing holds more or fewer members than declared. A record without a count, or with a count that is not a positive whole number, fails as garbled. The instance records already name the members, so the cell record holds only their number.
     - tests/test_centroid.py, with a lost record of an on-axis member, one member too many, unequal counts in both orders and garbled counts. A probe that dropped or added each single group record in every GDS of ``make check-centroid`` (1081 edits) gave 1063 count failures and 18 errors for a group left with no member, and no pass.
   * - L9
     - Held at ±FS/16, the extracted stage read up to 3.45 % low: each reset left about 2 % of the residue in the OTA.
     - A P1 gate shorts the OTA's first-stage outputs.
     - The gain bench's held periods.
