# Review table

The design review of the plan found R1 to R9 (Pacmix design review); a second review of the plan
added two cases (issue 4). Each finding names the test or run that shows it stays fixed, and its
status after the first cut of the channel (issue 2). Figures come from the CI run of commit 43643d6
(`.ci/run` on a clean clone, the README's results table) unless another run is named.

| Finding | What must hold | Test or run | Status |
|---|---|---|---|
| R1 source nodes collapse at a low crossing | quad source nodes A/B and data-pair source node C stay at or above about 0.5 V through every LO and data edge, at every corner | bench `celledge` (unary cell 7 of the whole channel, toggled every sample, LO running), the project's rows `cell_node_a`, `cell_node_c`, `cell_tail_dip` at all five corners; the LO driver crosses at 0.79 to 0.92 VDD and the latch's Q/QB at 0.74 to 0.90 VDD (block benches of pacmix_lodrv and pacmix_latch, issue 2) | met at all five corners: A/B at least 0.646 V (fs_cold), C at least 0.579 V (ss_cold), tail dip at most 1.995% (ss_hot, against the project's 2%) |
| R2 power-down current with the clocks running | CK = CLK or PD in one static gate; no VDD-fed node follows CLK; LO and CLK running in the measurement | bench `powerdown` (PD high from 0, LO and CLK running, CODE changing at 225 MS/s through the decoder RTL), row `pd_current` at ff_hot; planted fault `ck_parked_low` (tests/faults/ck_parked_low.patch) | row met: 0.49 uA at ff_hot; the fault is not caught: see below |
| R3 poly loads' temperature coefficient | the load extremes run: ss_hot (res high, 85 C) and fs_cold (res low, -40 C) | every corner row runs at ss_hot and fs_cold; pacmix_load's own bench gave 60.8 ohm at hh 85 C and 41.2 ohm at ll -40 C (kit models), more than the plan's 56.5 ohm | every corner row ran at both; all met |
| R4 no skewed corner for the crossings | fs_cold in every corner row | `celledge`, `sideband`, `twotone`, `wakeup` at fs_cold | all met at fs_cold; the lowest sideband (-8.63 dBm) and the lowest node A (0.646 V) are there |
| R5 IMD3 contributions add in amplitude | header's bins and phases give ideal-code IMD3 of -62 dBc or less; twotone prints the circuit's share | tests/test_record.py (prints the value: -70.5 dBc for bins 11 and 12); `twotone` prints imd3_ideal_dbc and imd3_circuit_dbc | passing |
| R6 decoder-to-latch hand-off | D edges at CK rise + t_cq; a record with a D edge while CK is low fails | `make stimuli` places edges at tclk0 + n Ts + tgate + tcq and refuses an offset outside CK high; every channel post script checks the simulated D against CK (pacmix/stimulus.py); tests/test_stimulus.py refuses a misaligned stimulus | passing; the flow's half-cycle output delays wait for the decoder flow (pending) |
| R7 wake-up could be fooled | wake_ns on the LO-demodulated output at code 255 against a second run with PD low throughout; every post script checks that its run reached its stop time | bench `wakeup` (two runs in one raw file); tests/test_raw.py (truncated, garbled, valid-but-short files fail) | met: 73 to 161 ns (ss_hot worst); tests pass |
| R8 matching budget | sigma(I)/I 0.4% at k=16 (M1 64/0.75, 48 um2); INL, DNL, feedthrough over 30 seeds | rows `inl`, `dnl`, `lo_feedthrough` with samples = 30; `static` prints sigma_unit_pct | met: INL 0.29 LSB, DNL 0.22 LSB, feedthrough -39.2 dBc, worst of 30 |
| R9 CI budget | whole signoff run within 200 core-minutes | README lists each bench's core time from the CI run | 185 core-minutes, 28 minutes on 8 cores |
| Case 1 (issue 4): CODE timing against CLK | CODE setup and hold at the pins against CLK rise; the flow's input delays from them and the clock gate's corner delays; the gate-netlist sideband deck at both limits | README "Interface timing" states the rule and the clock gate's tt delay (129 ps); the decoder's flow and its gate netlist in the decks are not built yet | not built yet (pending `decoder_flow`, `decoder_in_decks`) |
| Case 2 (issue 4): power-down current with CODE changing | the decoder gates each CODE bit with PD at its first cell, nothing ahead of it; powerdown runs with CODE changing at 225 MS/s | rtl/pacmix_decoder.sv (CODE & ~PD ahead of the input register); `powerdown` now runs with CODE changing through the decoder RTL; the decoder's gate netlist in the deck waits for the flow | partly built; pending `decoder_in_decks` |

## Notes on the findings

**R2's planted fault is not caught, and cannot be with this architecture.** The patch swaps the clock
gate's outputs, so CK = NOR(CLK, PD) parks low in power-down and the latches go transparent. The
design review expected toggling data to then swing the data-pair gates. But the decoder is clocked
from the same CK (parked either way) and gates CODE with PD, so nothing moves D in power-down and a
transparent latch passes a constant. The fault costs no current, pd_current cannot see it, and it
stays on the pending list as a listed miss rather than being swapped for one that is caught.

**The power-down figure counts the input pins.** With LO and CLK running, the input stages' internal
nodes are pumped through their junctions into VDD: at ff_hot VDD alone reads about -0.35 uA while the
LO and CLK drivers supply about +0.84 uA (powerdown bench, issue 2). ipd_ua is the sum, the current
the IP costs in power-down; it prints both parts.

**R1 and M2.** With the bias's cascode level (VBC 1.44 to 1.47 V), M2 needs node C at about 0.73 V to
stay saturated at ss_hot; R1's 0.5 V keeps M1 and M2 conducting but not M2 saturated there, which
lowers the cell's output resistance (0.54 Mohm against 3.4 Mohm at tt, cell bench). IMD3 is worst
at ss_hot (-66.8 dBc, of which the circuit's own share is -62.8 dBc), still 20 dB inside the limit.
