Pacmix design review table
==========================

We keep one table of the review findings on Pacmix: R1 to R11 on the plan, D1 to D15 on the
first cut of the channel, P1 to P5 on the plan that followed, E1 to E7 on the channel with its
array drawn, U1 to U5 on the plan after them, C1 from the channel's runs at crossed corners, and
G1 to G10 on the channel with its decoder and model and V1 to V4 on the plan beyond the
specification, both still open.
Each row gives the failing case,
its severity, the fix (or the reason for none), the test or run that covers it, and its status.
Severity is *high* where a row of the specification could be missed in silicon while CI passes,
*medium* where margin or evidence is lost, and *low* for set-up and wording. Figures come from the
CI run named in the README's results table (the local CI run of commit c431a3a) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 22 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A 0.6 VDD LO or data crossing drops the quad and data-pair source nodes (A, B, C) below what
       M1 and M2 need, on every edge
     - high
     - LO driver and latches cross near 0.8 VDD; node voltages, not a crossing fraction, are the rule
     - ``celledge``: rows ``cell_node_a``, ``cell_node_c``, ``cell_tail_dip`` at every corner
     - met at all five corners on the extracted array with the kit-cell drivers (the README's table; tightest: node C 0.622 V at ss_cold, M1 margin 0.070 V at fs_cold, M2 margin 0.073 V at ss_hot)
   * - R2
     - A clock gate that parks CK low, or draws on CLK, breaks power-down current with the clocks
       running
     - high
     - CK = CLK or PD in one static gate; decoder clocked from CK; mean over 20 CLK periods
     - ``powerdown`` (row ``pd_current`` at ff_hot, LO, CLK and CODE running); fault
       ``pd_gate_tied_low``; fault ``ck_parked_low``
     - row met at ff_hot (0.210 uA with the decoder's transistors, the channel's 0.190 uA settled: E5); ``pd_gate_tied_low`` caught (417 uA); ``ck_parked_low`` cannot be caught here (see below) and stays listed
   * - R3
     - The loads' temperature coefficient was ignored, so the load extremes never ran
     - high
     - corners ss_hot (res high, 85 C) and fs_cold (res low, -40 C)
     - every corner row at ss_hot and fs_cold
     - every corner row ran at both; the loads now carry their contact heads (D8)
   * - R4
     - No skewed corner moves the crossings down
     - high
     - corner fs_cold
     - ``celledge``, ``sideband``, ``twotone``, ``wakeup`` at fs_cold
     - met at fs_cold
   * - R5
     - IMD3 contributions were added as powers, not amplitudes
     - medium
     - budget in amplitude; bins and phases searched for ideal codes of -62 dBc or less
     - ``tests/test_record.py`` (ideal codes -70.5 dBc); ``twotone`` prints imd3_circuit_dbc
     - passing
   * - R6
     - Data edges could land on LO edges through a transparent latch, unseen in the spectrum
     - high
     - D edges from the decoder's output register, straight from flops; half-cycle output delays in
       the flow from the latch's setup and hold on transistors
     - every channel post refuses a D crossing outside the latches' window, both sides
       (``tests/test_stimulus.py``: 30 ps after CK rise, inside the setup before CK fall, a
       misaligned stimulus); rows ``decoder_setup`` and ``decoder_hold`` with those output delays
     - met: every channel post checked D against both sides of the latches' window at every corner,
       with the d_cosim decoder's D (the flow's clock-to-output at the deck's supply) in every deck
       with edges, and no edge fell outside (the CI run of c431a3a); decoder_setup 0.174 ns and
       decoder_hold 0.099 ns with CK's high time at 2.133 ns; cell_edge_gap at least 246.1 ps
   * - R7
     - A wake-up figure read from a creeping bias or a short run
     - high
     - wake_ns on the LO-demodulated output against a reference analysis; every post checks its stop
       time
     - ``wakeup`` at every corner; ``tests/test_raw.py`` (short and garbled files fail)
     - met at all five corners on the extracted array: 78.7 to 110.9 ns (the README's table); the reference is a short second analysis (D9)
   * - R8
     - The matching budget was loose
     - medium
     - sigma(I)/I 0.4% at k = 16; bias boost; budgets for 30 samples
     - rows ``inl``, ``dnl``, ``lo_feedthrough`` over 30 fixed seeds
     - met over 30 seeds, on the extracted array in the channel
   * - R9
     - The CI budget did not hold
     - medium
     - shorter records; costs from device count and time points
     - the README's core-time table from the CI run
     - met: 57.9 core-minutes of CPU in the CI run of c431a3a (12.2 minutes on 8 cores), 191.4 in the run of 086a562 on the machine that ran it, with the decoder's flow, the d_cosim decoder in the decks and codelimits; 191.9 in the run of 09781f2 before them, 248.2 in the run of 1e1964f, 353.5 run-minutes in the run of 8aa5208 and 713 plus 70 before it (the README's core-time table)
   * - R10
     - CODE has no timing against CLK: a step from 127 to 128 can be captured as 0 or 255
     - high
     - CODE setup (0.600 ns) and hold (0.500 ns) at the pins against CLK rise; the flow's input
       delays from them and the clock gate's transistor delays
     - ``decoder_setup``, ``decoder_hold``; ``codelimits`` on the decoder's transistors in
       ``pacmix_i`` at ss_hot and ff_hot, rows ``code_setup_margin`` and ``code_hold_margin``
     - met in the CI run of c431a3a: codelimits setup margin 809.7 and 743.5 ps, hold margin 226.1
       and 317.4 ps at ss_hot and ff_hot, each to the last good 25 ps step, a wrong code found in
       every run; the flow meets both limits (doc/decoder.md)
   * - R11
     - Power-down current measured only with CODE held
     - high
     - PD gates each CODE bit at the decoder's first cell, an and2b_1 placed by hand with CODE on B;
       the flow buffers no input and keeps the gates (flow/dont_touch.tcl)
     - ``powerdown``: the decoder's transistors in an analysis of their own with PD high and CODE
       changing at 225 MS/s through inv_1 drivers, added to ``ipd_ua``
     - met in the CI run of c431a3a at ff_hot: the decoder's part 0.0208 uA of 0.2102 uA; the flow's
       first netlist, with port and hold buffers ahead of the gate, drew 13.7 uA (doc/failures.md)
   * - D1
     - The cascode M2 in triode at both slow corners (vds - vdsat down to -0.175 V at ss_hot)
     - high
     - M2 twice as wide; VBC from a replica of the stack set for node C at the LO crossing
     - ``celledge`` rows ``cell_source_margin``, ``cell_cascode_margin`` at every corner
     - met at all five corners on the extracted array with the kit-cell drivers (the README's table; tightest: M1 margin 0.070 V at fs_cold, M2 margin 0.073 V at ss_hot); VBC comes from a branch that tracks M1 (E2), not a replica of the stack's top (doc/failures.md), with a 300 fF MIM on each cell's node C and the data pair at 2.5k
   * - D2
     - VBC has no decoupling: 63 mV of switching ripple common to all cascodes at ss_hot
     - high
     - a MIM capacitor on VBC at the array
     - ``celledge`` row ``cascode_gate_ripple`` at every corner; ``wakeup``
     - met at all five corners on the extracted array with the kit-cell drivers (the README's table; at most 6.0 mV, ff_hot); 3.2 pF of MIM on VBC
   * - D3
     - The wake-up boost hands over 25% short at ss_hot
     - medium
     - the boost fed from a scaled-up pfet mirror of the reference's own nfet diode
     - ``wakeup`` at every corner within 200 ns
     - met at all five corners on the extracted array: 78.7 to 110.9 ns (the README's table; the VBN noise filter of E2 costs about 40 ns of it)
   * - D4
     - Every bench drove the pins from ideal sources; IREF ideal; CK unloaded
     - high
     - kit sky130_fd_sc_hd cells on a bench supply drive every pin; IREF from a pfet mirror; CK
       loaded with the decoder's clock input and wire
     - every channel deck; ``celledge`` row ``cell_edge_gap`` at every corner
     - done: benches/drivers.sp (clkinv_4 on each LO pin, clkinv_8 on CLK, buf_8 on PD, inv_1 on D), benches/held.sp for static and noise, the IREF mirror and 120 fF on CK in benches/channel.sp; the CLK phase placed again
   * - D5
     - Wire loads named in the levels above were missing
     - medium
     - one estimate each, beside the capacitor, in the level above
     - ``celledge`` and every channel row
     - done: spice/pacmix_core.sp, 0.2 fF/um of metal 2 (Q/QB 8 fF, VBN and VBC 20 fF, PD 60 fF, CK and CKB 100 fF); the array's own loads now come from its extraction
   * - D6
     - CK parked high 1.41 ns after PD at ss_hot
     - medium
     - a wider PD pull-down in the clock gate
     - ``powerdown`` prints ck_park_ns
     - fixed: PD's pull-down in the clock gate, and PD buffered in the bias for its supply switches; with the three-stage clock gate that drives the 14-device latches, ck_park_ns 0.098 ns at ff_hot, 0.130 at tt, 0.189 at ss_cold, 0.176 at ss_hot, 0.148 at fs_cold (single powerdown runs of the schematic with the kit-cell drivers, one a corner)
   * - D7
     - Figures said more than their runs showed (noise, power-down, block benches)
     - medium
     - the noise estimate adds translated baseband noise and says what it leaves out; the negative
       VDD current explained by a run with LO and CLK stopped; quoted figures from committed benches
     - ``noise``; the powerdown run with LO and CLK stopped; the README
     - done: noise prints its static and translated parts and says what it leaves out; the negative VDD current was the integration of saved currents (doc/failures.md); a run with LO and CLK stopped (``--at clocks_stopped=1``) gave 0.131 uA at ff_hot against 0.128 uA with them running
   * - D8
     - The load model leaves out its contact heads
     - low
     - modelled: each load's heads from the kit's contact models (70 licon, 67 mcon a head), 0.8 to 3.5 ohm a side; the body keeps its length
     - ``sideband`` at ss_hot and fs_cold
     - met at both corners
   * - D9
     - wake_ns reads 0 when power-down does nothing
     - high
     - the record is refused unless the output was off before release and the reference at full
       amplitude
     - unit tests of the three cases
     - passing: three unit tests in tests/test_post.py
   * - D10
     - The post scripts' arithmetic had no tests
     - medium
     - each script's arithmetic as a function on arrays, with known-answer tests
     - the unit tests (``make test``)
     - passing; each listed mutation was tried by hand on a scratch copy and failed a test
   * - D11
     - The IMD3 test could not tell the worst spur from the first
     - medium
     - the worst spur at different positions, unequal wanted tones, the lower tone stronger once
     - ``tests/test_spectrum.py``
     - passing: tests/cases/imd3_cases.json puts the worst spur at all four positions
   * - D12
     - The feedthrough reference was 0.2 dB optimistic
     - low
     - refer to the weaker full-scale sideband
     - ``lo_feedthrough``
     - done: the weaker sideband, each inferred from the ideal model's folded images and the network's slope (the 0.23 dB gap comes from the hold's images, not the balun)
   * - D13
     - No planted fault was caught
     - high
     - faults that a short bench catches
     - faults ``pd_gate_tied_low``, ``lodrv_unskewed``, ``thermometer_off_by_one``,
       ``lo_crossed_cell``; ``ck_parked_low`` listed
     - caught in the CI run of c431a3a: ``lo_crossed_cell`` (array LVS), ``thermometer_off_by_one`` (2122 bench failures), ``bias_replica_double`` (the model's own sideband -13.62 dBm at tt), ``lodrv_unskewed`` (cascode margin 0.0112 V at ss_hot), ``pd_gate_tied_low`` (417.2 uA, the decoder's transistors in); ``ck_parked_low`` listed
   * - D14
     - Files named issues and a review the project did not hold
     - low
     - this table in doc/; findings named by their ID
     - reading the tree
     - fixed
   * - D15
     - The set-up commands failed for a newcomer
     - low
     - ``make test`` builds its own venv; .ci/run installs Icarus and python3-venv; ``make tt`` runs
       each bench once
     - .ci/run with an empty HOME on a clean clone
     - done
   * - P1
     - Node C has no room for both margins at ss_hot
     - high
     - M2 twice as wide; the VBC replica set at the LO crossing with its quad drain at the lowest
       output level
     - ``cell_source_margin``, ``cell_cascode_margin`` at every corner
     - met at all five corners on the extracted array with the kit-cell drivers (the README's table; tightest: M1 margin 0.070 V at fs_cold, M2 margin 0.073 V at ss_hot), with the node C capacitor and VBC from a branch that tracks M1 (E2) in place of the crossing replica
   * - P2
     - The boost could not start until VBN was up
     - medium
     - the reference turned round in its own nfet diode; no capacitor on VBN
     - ``wakeup`` at every corner within 200 ns
     - met at all five corners on the extracted array: 78.7 to 110.9 ns (the README's table)
   * - P3
     - A capacitance-only extraction made array_inl unable to fail
     - medium
     - array_inl with the LO running; VSS drop and LO branch lengths computed from the drawing;
       thermometer order alternating about the centre
     - ``array_inl`` at every corner; doc/layout.md
     - met at every corner on the merged extraction (unary_array configuration, 0.088 to 0.243 LSB in the CI runs of 09781f2, 086a562 and c431a3a); VSS drop 0.236 mV, LO branches equal (doc/layout.md)
   * - P4
     - The model's fault could not be caught, and its IMD3 had no mismatch
     - medium
     - the fault halves the full scale through the bias replica; 30 sets of unit errors in the model
     - fault ``bias_replica_double``; ``imd3_long_dbc``
     - met in the CI run of c431a3a: the fault caught at tt (model_sideband_level -13.62 dBm against -10); imd3_long_dbc -60.6 dBc worst of 30 sets, -84.7 nominal, with sigma(I)/I from 32 cells a weight (doc/model.md)
   * - P5
     - The CI budget was spent
     - medium
     - inv_1 drivers on D, resistors in decks without edges, the decoder as d_cosim in decks with
       edges and as transistors only in powerdown
     - the README's core-time table
     - met: 57.9 core-minutes of CPU against 220 in the CI run of c431a3a (191.4 in the run of 086a562 on the machine that ran it), with the d_cosim decoder in every deck with edges, the decoder's transistors in powerdown, codelimits, the model bench and every fault (the README's core-time table)
   * - E1
     - The loads were 54.4 ohm at tt with their contact heads, not 50: a 108.8 ohm differential
       back-termination, and a sideband about 0.3 dB high
     - medium
     - the body shortened to 24/22.64: 50.0 ohm terminal to terminal at tt with its heads, the same
       width for 12 mA
     - ``sideband`` at every corner (the locked five in CI, tt and fs_cold and the seven crossed ones by
       hand); the model bench's load_ohm once the model is built
     - met in the CI run of 09781f2: load_ohm 50.00 at tt (39.2 to 62.5 over the corners), the weakest sideband -8.995 dBm at fs_cold; at the crossed corners -8.873 dBm at the weakest (x_ss_cold_rlow), single sideband runs of 726bf58 (The channel at crossed corners, The runs)
   * - E2
     - M1's margin followed the resistor corner: VBC sat 200 uA x RC (n+ diffusion) above VBN, and
       M1 kept 0.036 V at ss, 1.71 V, 85 C with res low
     - high
     - VBC from a branch of its own: a cascode finger at four times its density, diode-connected, on
       six fingers of M1's replica in triode on VBN (the boost likewise), so node S follows M1's
       vdsat; RC and RB2 removed; MPC's current into VBN through RF (2 k) with CF (5 pF), which
       low-pass its noise
     - ``celledge`` (rows ``cell_source_margin``, ``cell_cascode_margin``) at the five locked corners
       in CI and the seven crossed ones by hand; ``wakeup``, ``cascode_gate_ripple``, ``pd_current``
     - met: M1 margin 0.070 to 0.083 V and M2 margin at least 0.074 V at the five locked corners in the CI run of 09781f2; 0.068 to 0.083 V and at least 0.073 V at all twelve corners in single celledge runs of cdb0c08 (The channel at crossed corners); ripple at most 6.0 mV, wake-up 88.7 to 122 ns, pd_current 0.190 uA (CI run); noise -162.07 dBm/Hz at tt with RF and CF (CI run)
   * - E3
     - Multi-finger schematic devices took their summed width's corner shift (the kit scales a
       corner's Vth shift by the instance's w), unlike the drawn array's fingers
     - medium
     - every multi-finger device of the six leaves as one finger's width with m = mult = N (N with
       k in pacmix_cell)
     - every corner again; the array's LVS against the cell
     - done: a k=16 cell at ss, 85 C draws 16 times the k=1 cell's current (596.4 uA, 601.3 as W summed), the same at tt (operating points); the array's LVS matches; every corner again in the CI run of 09781f2, every row met
   * - E4
     - CI will not fit a two-core machine: static took 2.4 core-minutes a sample, and the array's row
       ran on the finger-level extraction
     - medium
     - static settles each code by a pseudo-transient (backward Euler, truncation-error control off,
       device bypass, 1 us holds); the array's configuration on the merged extraction
     - static at tt and at sample 20 against the staircase; ``signoff run signoff/unary_array.toml``
       in a clean clone; the README's core-time table
     - met: static 19.3 run-minutes for 30 samples in the CI run of 09781f2 (0.64 a sample), INL and DNL within 0.01 LSB of the staircase at tt and at sample 20 (single runs by hand); the array's configuration 17.8 run-minutes on the merged extraction; the whole CI 191.9 core-minutes of CPU (the README's core-time table)
   * - E5
     - The power-down figure was still falling when the run ended
     - medium
     - the last of two 20-period windows, refused unless they agree within 10% or 0.1 uA, for the
       channel and for the decoder's analysis; a third analysis with LO and CLK stopped
       (ipd_static_ua)
     - powerdown at ff_hot; unit tests of the refusal and the acceptance
     - met in the CI run of c431a3a at ff_hot: the channel 0.1895 uA after 0.1902 uA, the decoder
       0.0208 uA after 0.0576 uA; 0.1895 uA with the clocks stopped
   * - E6
     - Active power will leave out the decoder once it acts as a d_cosim instance, whose supply
       current reaches no VDD source
     - medium
     - decoder_flow prints the decoder's power at tt and 225 MHz with the sideband's CODE activity;
       the README and the datasheet give the IP's active power as the row's figure plus that one
     - ``decoder_flow``, row ``decoder_power`` (at most 3 mW)
     - met in the CI run of c431a3a: decoder_power 0.755 mW, so the IP draws 37.3 mW at tt with the
       sideband's 36.54 mW on VDD
   * - E7
     - Power-down left the reference running: 49.96 uA into IREF at ff_hot
     - medium
     - PD opens matched source switches of MR, MM and MMB
     - ``powerdown``, row ``pd_iref`` (at most 1 uA at ff_hot)
     - met in the CI run of c431a3a: 0.00048 uA
   * - U1
     - The CI split did not hold: its lines added to 228, and the decoder's transistors in powerdown
       would double each of its three runs
     - medium
     - the decoder's transistors in a second ngspice process of the powerdown bench, with no LO;
       every bench, fault and build a line of the split
     - the README's core-time table, from the CI run
     - met in the CI run of c431a3a: 57.9 core-minutes of CPU in all against 220, the decoder's
       analysis in powerdown and its faults in 5.2 run-minutes against the line's 16; codelimits
       took 6.2 run-minutes against its line of 2 (18.4 in the run of 086a562 on the machine that
       ran it), covered by the benches under theirs (the README's core-time table)
   * - U2
     - The d_cosim decoder has no timing, so a CODE-timing deck on it cannot fail
     - high
     - codelimits on the decoder's transistors at ss_hot and ff_hot, stepping the CODE edge past each
       pin limit; the d_cosim delay from the flow's clock-to-output at the deck's supply; the R6
       check two-sided
     - ``codelimits`` (fails if no step gives a wrong code); unit tests that reject a D edge 30 ps
       after CK rise and one inside the latch's setup before CK fall
     - met: codelimits in the CI run of c431a3a (setup margin at least 743.5 ps, hold at least
       226.1 ps), the R6 check two-sided with its unit tests, and the d_cosim delay from the flow's
       clock-to-output at the deck's supply in every deck with edges
   * - U3
     - A second analysis in one ngspice process would re-run a spent Icarus
     - medium
     - one d_cosim analysis per ngspice process; wakeup's reference a deck of its own holding D at
       code 255's word; feedthrough's and the model's .ac in decks of their own
     - ``wakeup`` at every corner, its post refusing a reference whose D word is not code 255's
       (``tests/test_post.py``)
     - met in the CI run of c431a3a: wakeup's reference and the .ac runs are decks of their own,
       and wakeup's post accepted its reference at every corner; the d_cosim simulator is Verilator,
       whose shim runs in ngspice's own thread, not Icarus, whose shim ran a second thread beside
       each run (doc/failures.md)
   * - U4
     - CLK's duty cycle sets the data edges, and nothing specified it
     - medium
     - CLK's duty at the pins specified (50 +- 2%); the flow times the half-cycle path at the least
       high time (2.133 ns)
     - ``celledge`` at ss_hot and fs_cold with CLK's high time at both limits, by hand
       (doc/clk_duty.md)
     - met: cell_edge_gap 157.16 ps at ss_hot and 164.07 ps at fs_cold with 52%, 218.51 and 211.95 ps
       with 48% (single runs of 086a562 with the d_cosim decoder, by hand); the flow meets the
       half-cycle path at 2.133 ns (decoder_flow in the CI run of c431a3a)
   * - U5
     - One finger with m = N doubles the schematics' junctions unless the areas are shared
     - medium
     - each finger's ad, as, pd, ps as its share of the N-finger totals, one expression for every
       device
     - at tt, one LO driver phase written both ways into 1 pF (a scratch deck, by hand)
     - met: 64.3/55.9 ps rise and fall as fingers against 64.8/56.3 ps as W summed, mid-rail crossings within 0.4 ps (whole-drain areas a finger: 67.4 ps and 8 ps late)
   * - C1
     - At a crossed corner outside the locked five (ss, 1.71 V, 85 C, res and cap low) the current
       source M1 loses its margin: VBC's offset above VBN follows the resistor corner, M1's vdsat the nfet
     - medium
     - VBC's offset from devices that track M1 (E2); crossed_ss_hot_rlow removed from
       signoff/pending
     - celledge and sideband at seven crossed corners, wakeup at two, by hand (signoff/crossed.toml;
       doc/crossed_corners.md)
     - fixed by E2: M1 margin 0.0800 V and M2 margin 0.0728 V at x_ss_hot_rlow (celledge, a single run of cdb0c08; The channel at crossed corners), against 0.036 V before
   * - G1
     - The IP has no supply decoupling and every bench feeds VDD and VSS ideally; one 1 nH wire on VDD leaves M2 9.6 mV at ss_hot
     - high
     - a package model in the harness, the IP's own decoupling (pacmix_decap), the supply network in the datasheet
     - every row at every corner with the package in; celledge at ss_hot M2 at least 0.05 V
     - open: not built in this tree; on signoff/pending
   * - G2
     - The array's node-C capacitors return to VSS through a 1 um met1 strip (about 28 ohm from the middle column)
     - medium
     - each bottom plate strapped to the VSS band in its own column; the path in doc/layout.md
     - celledge at ss_hot with the computed path in
     - open: not built in this tree; on signoff/pending
   * - G3
     - The spectral posts resample the waveform too coarsely (256 points a sample), moving single IMD3 products up to 1.8 dB
     - medium
     - bins by exact integration of the piecewise-linear waveform, or a resampling shown equal to it
     - a two-tone with -80 dBc products on an irregular 10 to 25 ps grid, recovered within 0.2 dB
     - open: not built in this tree; on signoff/pending
   * - G4
     - The simulator's tolerances move single IMD3 products by 1 to 2 dB, and no figure shows its own floor
     - medium
     - a floor deck with the ideal codes' currents at most -85 dBc; tolerances set so that tightening them moves IMD3 under 0.3 dB
     - the floor deck and the tightened run, recorded
     - open: not built in this tree; on signoff/pending
   * - G5
     - The LO driver was sized for 1 pF a phase; the drawn load is about 1.3 pF (93 ps rise at ss_hot, 1.959 V overshoot at ff_hot)
     - medium
     - the output stage sized for the extracted load, overshoot within VDD + 0.1 V
     - the sideband's LO edges at ss_hot and ss_cold, the overshoot at ff_hot
     - open: not built in this tree; on signoff/pending
   * - G6
     - ck_parked_low cannot be caught because every bench that could see it refuses its record
     - medium
     - a step inside a stated CODE limit that gives a wrong code printed as a negative margin; the fault aimed at the row its slip moves
     - codelimits' unit tests both ways; the fault caught in CI
     - open: not built in this tree; on signoff/pending
   * - G7
     - The circuit's part of IMD3 is a floor from systematic differences between binary and unary cells at the carrier (data edges 16 to 28 ps early)
     - medium
     - binary cells matched to the unary ones at the carrier; the model takes a data edge and a commutation per weight; a budget line for them
     - a row per binary weight's gain and phase at the carrier; the data-edge spread of the 19 cells at most 5 ps
     - open: not built in this tree; on signoff/pending
   * - G8
     - Two configurations in signoff/ (crossed, characterise) are not run by CI
     - low
     - they move to a folder of their own for sweeps outside CI, each with a make target and recorded results
     - `.ci/run`'s list of configurations equals the files in signoff/
     - open: not built in this tree; on signoff/pending
   * - G9
     - `make tt` on a fresh clone stops at powerdown: at tt ipd_ua is a residue near zero that signoff refuses as not in uA
     - medium
     - every part of the power-down figure a settled leakage, never negative, at every corner
     - `make tt` on a fresh clone with an empty HOME; a unit test that refuses a negative part
     - open: not built in this tree; on signoff/pending
   * - G10
     - The drawn array's LO trees couple unequally to the output buses: a net 6.5 fF, about -45.6 dBc of feedthrough
     - medium
     - symmetric LO-to-bus coupling, net at most 1 fF
     - the four couplings printed by the array's configuration; feedthrough at tt within 1 dB of code 128's ideal term
     - open: not built in this tree; on signoff/pending
   * - V1
     - An ideal IQ pair leaves an image (-42.5 dBc at bin 3 with square LOs)
     - medium
     - the circuit's image judged as the image bin less the ideal codes' (image_circuit_dbc), the floor in the datasheet
     - the IQ post on ideal codes below -100 dBc; on the transistors at tt at most -45 dBc
     - open: not built in this tree; on signoff/pending
   * - V2
     - A Q channel latched a quarter LO period later skews the data (-34.8 dBc image)
     - medium
     - one strobe releases both channels' data, crossings within 27 ps
     - the IQ celledge's data-skew row, at most 27 ps
     - open: not built in this tree; on signoff/pending
   * - V3
     - CLK's duty tolerance uses up the edge gap in the LO bands and the IQ pair
     - medium
     - the data released by a strobe taken from the LO; the edge-gap rows at 48, 50 and 52% duty
     - cell_edge_gap (bands) and cell_edge_gap_iq at the three duties, at tt and ss_hot
     - open: not built in this tree; on signoff/pending
   * - V4
     - The CI lines for the LO bands and the IQ pair were 2 to 4 times too small
     - medium
     - their transistor rows at tt in CI, the model carrying the other corners, full sweeps as recorded make targets
     - the README's core-time table against CI's 220
     - open: not built in this tree; on signoff/pending

Notes on the findings
---------------------

**R2's first planted fault cannot be caught.** The patch ``ck_parked_low`` swaps the clock gate's
outputs, so CK parks low in power-down and the latches go transparent. But the decoder is clocked
from the same CK and gates CODE with PD, so nothing moves D in power-down and a transparent latch
passes a constant: the fault costs no current. It stays on the pending list as a listed miss. The
fault ``pd_gate_tied_low`` (the gate's PD input tied to VSS, so CK follows CLK) is what pd_current
catches.

**D1 and P1 took another route than the plan.** A replica of the stack's top with its quad drain at
the lowest output level moved VBC one for one with node C, about 0.25 V across the corners, where the
two margins need S to follow only half of that; it also landed 0.1 to 0.3 V high. VBC is therefore
VBN plus 200 uA through an n+ diffusion resistor, whose spread between ss_hot and ff_hot is the
least of the kit's resistors, and each cell carries a 300 fF MIM on node C, which holds C through
the 50 ps of each LO crossing. The tightest margins are M1's at ff_hot and M2's at ss_hot.

**D13 and lodrv_unskewed.** The plan placed the LO driver's skew in its output stage, but the output
stage is already at about equal p and n strength; the crossing near 0.8 VDD comes from the first
stage, a NOR whose series pfets rise slowly. The planted fault therefore sizes that stage as a
balanced gate, which brings the crossing to mid-rail and the cascode's margin at ss_hot to 0.001 V
(a celledge run with the patch).
