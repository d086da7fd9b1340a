Pacmix design review table
==========================

We keep one table of the review findings on Pacmix: R1 to R11 on the plan, D1 to D15 on the
first cut of the channel, and P1 to P5 on the plan that followed. Each row gives the failing case,
its severity, the fix (or the reason for none), the test or run that covers it, and its status.
Severity is *high* where a row of the specification could be missed in silicon while CI passes,
*medium* where margin or evidence is lost, and *low* for set-up and wording. Figures come from the
CI run named in the README's results table (RUN-FILL) unless another run is named.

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
     - R1-FILL
   * - R2
     - A clock gate that parks CK low, or draws on CLK, breaks power-down current with the clocks
       running
     - high
     - CK = CLK or PD in one static gate; decoder clocked from CK; mean over 20 CLK periods
     - ``powerdown`` (row ``pd_current`` at ff_hot, LO, CLK and CODE running); fault
       ``pd_gate_tied_low``; fault ``ck_parked_low``
     - R2-FILL
   * - R3
     - The loads' temperature coefficient was ignored, so the load extremes never ran
     - high
     - corners ss_hot (res high, 85 C) and fs_cold (res low, -40 C)
     - every corner row at ss_hot and fs_cold
     - R3-FILL
   * - R4
     - No skewed corner moves the crossings down
     - high
     - corner fs_cold
     - ``celledge``, ``sideband``, ``twotone``, ``wakeup`` at fs_cold
     - R4-FILL
   * - R5
     - IMD3 contributions were added as powers, not amplitudes
     - medium
     - budget in amplitude; bins and phases searched for ideal codes of -62 dBc or less
     - ``tests/test_record.py`` (ideal codes -70.5 dBc); ``twotone`` prints imd3_circuit_dbc
     - passing
   * - R6
     - Data edges could land on LO edges through a transparent latch, unseen in the spectrum
     - high
     - D edges at CK rise + t_cq; outputs straight from flops; half-cycle output delays in the flow
     - every post script refuses a D edge while CK is low (``tests/test_stimulus.py``); the flow's
       output delays wait for the decoder flow
     - in part; ``decoder_flow`` pending
   * - R7
     - A wake-up figure read from a creeping bias or a short run
     - high
     - wake_ns on the LO-demodulated output against a reference analysis; every post checks its stop
       time
     - ``wakeup`` at every corner; ``tests/test_raw.py`` (short and garbled files fail)
     - R7-FILL
   * - R8
     - The matching budget was loose
     - medium
     - sigma(I)/I 0.4% at k = 16; bias boost; budgets for 30 samples
     - rows ``inl``, ``dnl``, ``lo_feedthrough`` over 30 fixed seeds
     - R8-FILL
   * - R9
     - The CI budget did not hold
     - medium
     - shorter records; costs from device count and time points
     - the README's core-time table from the CI run
     - R9-FILL
   * - R10
     - CODE has no timing against CLK: a step from 127 to 128 can be captured as 0 or 255
     - high
     - CODE setup and hold at the pins against CLK rise; the flow's input delays from them
     - ``decoder_setup``, ``decoder_hold`` and a gate-netlist deck at both CODE limits
     - not built yet (pending ``decoder_flow``, ``decoder_in_decks``)
   * - R11
     - Power-down current measured only with CODE held
     - high
     - PD gates each CODE bit at the decoder's first cell
     - ``powerdown`` with CODE changing at 225 MS/s (decoder RTL); the gate netlist waits for the flow
     - R11-FILL
   * - D1
     - The cascode M2 in triode at both slow corners (vds - vdsat down to -0.175 V at ss_hot)
     - high
     - M2 twice as wide; VBC from a replica of the stack set for node C at the LO crossing
     - ``celledge`` rows ``cell_m1_margin``, ``cell_m2_margin`` at every corner
     - D1-FILL
   * - D2
     - VBC has no decoupling: 63 mV of switching ripple common to all cascodes at ss_hot
     - high
     - a MIM capacitor on VBC at the array
     - ``celledge`` row ``cell_vbc_ripple`` at every corner; ``wakeup``
     - D2-FILL
   * - D3
     - The wake-up boost hands over 25% short at ss_hot
     - medium
     - the boost fed from a scaled-up pfet mirror of the reference's own nfet diode
     - ``wakeup`` at every corner within 200 ns
     - D3-FILL
   * - D4
     - Every bench drove the pins from ideal sources; IREF ideal; CK unloaded
     - high
     - kit sky130_fd_sc_hd cells on a bench supply drive every pin; IREF from a pfet mirror; CK
       loaded with the decoder's clock input and wire
     - every channel deck; ``celledge`` row ``cell_edge_gap`` at every corner
     - D4-FILL
   * - D5
     - Wire loads named in the levels above were missing
     - medium
     - one estimate each, beside the capacitor, in the level above
     - ``celledge`` and every channel row
     - D5-FILL
   * - D6
     - CK parked high 1.41 ns after PD at ss_hot
     - medium
     - a wider PD pull-down in the clock gate
     - ``powerdown`` prints ck_park_ns
     - D6-FILL
   * - D7
     - Figures said more than their runs showed (noise, power-down, block benches)
     - medium
     - the noise estimate adds translated baseband noise and says what it leaves out; the negative
       VDD current explained by a run with LO and CLK stopped; quoted figures from committed benches
     - ``noise``; the powerdown run with LO and CLK stopped; the README
     - D7-FILL
   * - D8
     - The load model leaves out its contact heads
     - low
     - D8-FIX
     - ``sideband`` at ss_hot and fs_cold
     - D8-FILL
   * - D9
     - wake_ns reads 0 when power-down does nothing
     - high
     - the record is refused unless the output was off before release and the reference at full
       amplitude
     - unit tests of the three cases
     - D9-FILL
   * - D10
     - The post scripts' arithmetic had no tests
     - medium
     - each script's arithmetic as a function on arrays, with known-answer tests
     - the unit tests (``make test``)
     - D10-FILL
   * - D11
     - The IMD3 test could not tell the worst spur from the first
     - medium
     - the worst spur at different positions, unequal wanted tones, the lower tone stronger once
     - ``tests/test_spectrum.py``
     - D11-FILL
   * - D12
     - The feedthrough reference was 0.2 dB optimistic
     - low
     - refer to the weaker full-scale sideband
     - ``lo_feedthrough``
     - D12-FILL
   * - D13
     - No planted fault was caught
     - high
     - faults that a short bench catches
     - faults ``pd_gate_tied_low``, ``lodrv_unskewed``, ``thermometer_off_by_one``,
       ``lo_crossed_cell``; ``ck_parked_low`` listed
     - D13-FILL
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
     - D15-FILL
   * - P1
     - Node C has no room for both margins at ss_hot
     - high
     - M2 twice as wide; the VBC replica set at the LO crossing with its quad drain at the lowest
       output level
     - ``cell_m1_margin``, ``cell_m2_margin`` at every corner
     - P1-FILL
   * - P2
     - The boost could not start until VBN was up
     - medium
     - the reference turned round in its own nfet diode; no capacitor on VBN
     - ``wakeup`` at every corner within 200 ns
     - P2-FILL
   * - P3
     - A capacitance-only extraction made array_inl unable to fail
     - medium
     - array_inl with the LO running; VSS drop and LO branch lengths computed from the drawing;
       thermometer order alternating about the centre
     - ``array_inl`` at every corner; doc/layout.md
     - P3-FILL
   * - P4
     - The model's fault could not be caught, and its IMD3 had no mismatch
     - medium
     - the fault halves the full scale through the bias replica; 30 sets of unit errors in the model
     - fault ``bias_replica_double``; ``imd3_long_dbc``
     - not built yet (pending ``model``)
   * - P5
     - The CI budget was spent
     - medium
     - inv_1 drivers on D, resistors in decks without edges, the decoder as d_cosim in decks with
       edges and as transistors only in powerdown
     - the README's core-time table
     - P5-FILL
