# Bertap

Bertap is a gated 16-phase clock generator for the time-based error converter of a digital buck
controller: 500 MHz, 125 ps between taps, a hard macro in SKY130 at 1.8 V (rated 1.62 to 1.98 V,
-40 to 125 C). A NAND-gated ring makes one clock, an isolation buffer passes it into a delay line
of NMOS-starved inverter pairs, and a phase detector with a current-steering charge pump sets the
line's control voltage so that its sixteenth stage lands exactly one ring period after clk0. Each
stage is then one sixteenth of the ring period at every corner. While the converter stops the
ring, the control voltage is held on MIM capacitance with every switch on it bootstrapped, so the
phases are right again a few periods after enable, and a pfet header cuts the line's supply, so
the gated core draws a few microamps. The delay line with its taps is drawn in Magic Tcl from the
kit's device generators and signed off alone; the core's rows still judge the schematic line
(Drawn delay line, below).

```
 EN ─> [gate] ─> [ring: NAND+14 INV, RC] ─> [isobuf] ─> S0 ─ S1 ─ ... ─ S15 ─ S16 ─ S17
                                                        │    │          │     │
                                                       TD0  TD1  ...  TD15  TD16
                                            main ──>  CLK0 CLK1      CLK15  (10 fF)
                                            test ──>  TST0 TST1      TST15
                                            loop ──>  REF  (MID at TD8)      FB
                                                        │                     │
 EN, RST ──> [lockctl] ──ARM──> [PFD] <─────────────────┴─────────────────────┘
                 │ CPEN BIAS BOOST   │ UP UPB DN DNB
                 │ RSTC              │
                 v                   v
               [ctrl: 2 pF MIM, reset T-switch] <── VCTRL, HOLD ── [pump + hold buffer]
```

Each stage is two identical inverters whose pull-downs are starved by one NMOS on VCTRL. Either
edge passes one starved fall and one free rise, so a stage's rise and fall delays are equal by
construction and the clock's duty cycle is carried down the line. The lock control releases the
phase detector on the rising edge of MID, the line's midpoint, after counting four REF edges at a
cold start or one at a wake. The next two events are then the FB edge of the counted REF edge and
the following REF edge, which the detector pairs correctly for any line delay below two periods
once it has left reset.

A gated interval long enough for VCTRL to droop leaves the line too long or dead. The lock
control then holds RSTC for 32 REF edges and starts cold. It does so when the REF edge after the
count comes before ARM has held for the trip delay, or when eight ring periods pass after the
clear without ARM. The trip delay, ARM through four long-channel inverters, outlasts the
detector's release (0.61 against 0.24 ns at typical), so a REF edge that the detector could lose
always trips the recovery, and no harmonic pairing can be reached from any starting line delay.
A warm wake from about 1.3 periods or longer relocks from a cold start. The second case covers
a control node drooped so far that the starved first stage stops REF too. Its watchdog counts the isolation buffer's output (line_in), which runs whatever
VCTRL is, and it is held clear once ARM rises.

## Pins

| Pin | Direction | Running | Gated (EN low) | Reset (RST high) |
|---|---|---|---|---|
| EN | input | high | low | either |
| RST | input | low | low | high for at least 50 ns after power-up |
| CLK0 to CLK15 | output | 500 MHz, 125 ps apart | low, clamped by the supply switch | as running, or low while EN is low |
| TST0 to TST15 | output | copies of CLK0 to CLK15 for the test logic | low, clamped | as CLK0 to CLK15 |
| VDD, VSS | supply | 1.62 to 1.98 V | powered | powered |

While EN is low the ring's NAND holds the ring high, and the isolation buffer, three inverters,
holds the line's input low, so every stage and tap driver settles with its outputs low. Once EN has
been low for 4.1 ns (fast_hot) to 8.6 ns (slow_cold), after the ring's last edges have left the
line, the supply switch turns its header off and clamps every clock, test and loop output low
with an nfet, so no output is left to leakage while the line's rail (VDDL) droops toward VSS. The
first edge after EN rises is a rising one: the header turns on 0.26 to 0.42 ns after EN rises,
before the ring's first edge reaches the line. (Both delays are from the switch alone on a 2 kOhm
load at fast_hot and slow_cold, a deck not kept in the project. At fast_hot the line's last edge,
FB falling, leaves it 3.62 ns after EN in the loop bench's locked run.)

## Blocks

| Block | File | Ports |
|---|---|---|
| Ring | circuits/bertap_ring.spice | EN OUT VDD VSS |
| Isolation buffer | circuits/bertap_isobuf.spice | IN OUT VDD VSS |
| Delay line and tap drivers | circuits/bertap_dline.spice, drawn by layout/bertap_dline.tcl | IN VCTRL CLK0..CLK15 TST0..TST15 REF MID FB VDD VSS |
| Phase detector | circuits/bertap_pfd.spice | REF FB ARM UP UPB DN DNB VDD VSS |
| Lock control | circuits/bertap_lockctl.spice | EN RST RING REF MID UP DN ARM CPEN BIAS BOOST RSTC RSTI RECOV DONECLRB ARMCLRB VDD VSS |
| Gating sequence | circuits/bertap_gate.spice | EN GT RSTI RECOV ENR DONECLRB ARMCLRB VDD VSS |
| Charge pump and hold buffer | circuits/bertap_cp.spice | UP UPB DN DNB CPEN BIAS BOOST VCTRL HOLD SENSE VDD VSS |
| Control node | circuits/bertap_ctrl.spice | VCTRL RSTC HOLD VDD VSS |
| Supply switch | circuits/bertap_sw.spice | EN VDDL GT CLK0..CLK15 TST0..TST15 REF MID FB VDD VSS |
| Top | circuits/bertap.spice | EN RST CLK0..CLK15 TST0..TST15 VDD VSS |
| Behavioural model | model/bertap_model.sv | EN RST CLK0..CLK15 TST0..TST15 |

RST must be held high for at least 50 ns after power-up. It pulls the control node to VDD, the
shortest line delay, and lets the pump's bias and hold buffer settle (BIAS is CPEN or RST); the
loop then locks within the lock-time row below. EN high runs the ring, EN low stops it and holds
the loop. The lock control's done flag clears first, 0.31 ns after EN at slow_cold, and ARM falls
on the next MID edge, half a period clear of any comparison, so no comparison is cut short; EN
reaches the ring's NAND through two long-channel inverters (1.81 ns at slow_cold in the 20 ns
copy of the gating sweep's run that gave done's 0.31 ns; 1.24 ns at typical and 0.95 ns at
fast_hot in the `lockctl` bench), so a MID edge always follows that clear, and where none comes
(a ring already stopped) GT clears ARM. With the phase detector in reset,
CPEN falls two long-channel gate delays later, the pump's steering switches go
back to HOLD two gates after CPEN falls, its bias is cut four gates
later with every mirror gate bus holding its value, and at wake the switches wait on HOLD until
the bias has settled.

The bias starts by itself however fast or slowly the supply rises. Its cascode buses are decoupled
to the rails that turn their cascodes on, so a fast ramp starts every branch conducting, and two
followers from the reference's switched rail lift VCN out of the zero-current state and charge NR
while the pfet diode carries no current yet. Both are off while the bias runs (under 10 pA at
fast_hot). During the reset the switch that pulls VCTRL up also ties HOLD to it. At the end of a
50 ns reset VCN lies within 1.6% of its running value at every corner after a 1 ns or a 10 us
ramp, and HOLD within 45 mV of VCTRL, where the buffer's own sink meets the switch (`cp_start`,
schematic).

## Results

All figures below come from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout), in the sign-off run of the configurations on this tree, whose pump bias
starts by itself. Each is the worst over the row's corners: typical (tt, 1.80 V, 27 C), slow (ss,
1.62 V, 125 C), slow_cold (ss, 1.62 V, -40 C), fast (ff, 1.98 V, -40 C) and fast_hot (ff, 1.98 V,
125 C), with the passives following the transistors.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| ring_freq_typ | 475 to 525 MHz | 506.6 MHz | typical | met |
| ring_freq | 300 to 800 MHz | 354.5 to 690.4 MHz | slow_cold | met |
| function_typ, function | 16 phases | 16 | every corner | met |
| spacing | 12% of T/16 | 6.41% | fast | met |
| half_period | 10 ps | 5.26 ps | slow_cold | met |
| lock_time | 200 ns | 82.2 ns (39.6 at fast) | slow | met |
| no_harmonic | 0.98 to 1.02 periods | 0.999 to 1.005 | fast | met |
| loop_ripple | 5 ps | 3.92 ps | slow_cold | met |
| power_typ | 4 mW | 3.834 mW | typical | met |
| cp_amp_phase_margin | 60 deg | 67.3 deg | fast | met |
| wake | 12% of T/16 | 6.52% (3.76% at typical) | fast | met |
| gated_current | 15 uA | 12.7 uA | fast_hot | met |
| mismatch_spacing_00 to _14 | sigma 3% of T/16 | 1.32% to 2.76% | typical, 20 samples | met |
| mismatch_spacing_15 | sigma 3% of T/16 | 5.05% | typical, 20 samples | unmet |
| line_min (project row) | 0.8 periods | 0.635 | fast_hot | met |
| pump_direction (project row) | at least 5 fC | 5.86 fC (8.18 at typical) | slow | met |
| gate_step (project row) | 0.5 mV | 0.38 mV | slow_cold | met |
| wake_step (project row) | 0.5 mV | 0.41 mV | slow_cold | met |
| hold_offset (project row) | 2 mV | 0.82 mV | slow_cold | met |
| relock_time (project row) | 200 ns | 184.3 ns (131.9 at typical) | slow_cold | met |
| relock_function (project row) | 16 phases | 16 | typical, slow_cold | met |
| spacing_stretch | 6% | 6.41% | fast | stretch, missed |
| duty_stretch | 47% to 53% | 51.26% to 52.78% | slow | stretch, met |
| model_ring_freq | 3% | 1.07% to 1.64% (model against transistors) | typical | met |
| model_ring_freq_typ (project row) | 475 to 525 MHz | 514.9 MHz (model) | typical | met |
| powerup_function, powerup_slow_function (project rows) | 16 phases | 16 | every corner, both ramps | met |
| powerup_lock_time (project row) | 200 ns | 82.2 ns (40.1 at fast) | slow | met |
| powerup_no_harmonic (project row) | 0.98 to 1.02 periods | 0.999 to 1.005 | fast | met |
| powerup_spacing (project row) | 12% of T/16 | 6.52% | fast | met |
| powerup_half_period (project row) | 10 ps | 4.77 ps | slow_cold | met |
| powerup_slow_lock_time, powerup_slow_spacing (project rows) | 200 ns, 12% of T/16 | 56.3 ns, 3.47% | typical, 10 us ramp | met |
| bias_start (project row) | 2% | 1.60% | slow_cold, 1 ns ramp | met |
| arming_no_harmonic (project row) | 0.98 to 1.02 periods | 1.0021 | typical, in CI | met; other corners listed |
| arming_function (project row) | 16 phases | 16 | typical, in CI | met; other corners listed |
| arming_lock_time (project row) | 200 ns | 128.8 ns | typical, in CI | met; other corners listed |
| gating_wake (project row) | 12% of T/16 | 5.73% | slow_cold, EN 0.36 ns before REF | met |
| gating_step (project row) | 0.5 mV | 0.33 mV | slow_cold, EN 0.38 ns before REF | met |
| logic_*, flow_* | | not built yet | | pending |

At the crossings (`signoff/crossings.toml`) the ring runs at 447 to 537 MHz and the shortest
line is 0.47 to 0.74 periods. At ss, 1.62 V, -40 C with low passives the loop locks at 1.004
periods with all 16 phases in their slots; the spacing (5.25%), half-period (4.37 ps), wake
(5.88%) and HOLD offset (0.86 mV) rows are met there, and the gating and wake steps (0.72 and
0.71 mV against 0.5 mV) are not (listed). Both planted faults (the pump's UP and DN swapped in its port list, a ring
resistor length slip) are caught, and so is the layout's (an upper VCTRL strap that misses S0's first
starving gate), which fails the line's LVS in signoff/dline.toml.

`signoff/powerup.toml` powers the core up from 0 V as a chip is. The supply ramps in 1 ns (five
corners) or 10 us (typical), RST stays high for 50 ns after it, EN rises as the supply arrives, and
no node starts from an initial condition. The core locks 40.1 to 82.2 ns after RST falls with all
sixteen phases in their slots, and its locked figures are close to those of the loop bench, which
starts from an operating point at full supply. Its `cp_start` bench starts the pump's bias alone
through both ramps at every corner. Before the bias had a start-up path, it stayed at zero
current after every power-up and the loop never locked (Design failures, Charge pump and
control node).

`signoff/arming.toml` wakes the core with its cold flag clear, as after every gated interval, and
the line held at 1.4 to 2.0 periods in steps of 0.05, and judges the lock that follows on the line
delay, the phases and the lock time from EN rising (`arming_sweep`). Each corner's control voltage
for a starting delay is a quadratic in its logarithm, fitted by `make arming-table` to the line
delay that the whole core reads with VCTRL held in steps by an ideal source (`line_hold`); it
misses that table by at most 0.0075 periods. Every wake of the sweep trips the recovery and
relocks from a cold start, in about the same time from every starting delay at a corner: 128.8 ns
at typical (sign-off run), 169.2 ns at slow, 168.6 ns at slow_cold, 89.6 to 91.1 ns at fast and
156.4 ns at fast_hot (`signoff sim` of the sweep at each of those corners on f66bf01), with all
sixteen phases in their slots (schematic). CI judges the rows at typical only, for its time: a
wake takes about 16 CPU minutes at fast and 6 at the other corners, so the other four corners
would add about 430 CPU minutes (listed). Before the trip waited for the detector's release, wakes
from 1.6 to 1.85 periods locked at 2.005 periods at typical with one phase in its slot (Design
failures, Phase detector and lock control).

`signoff/gating.toml` gates the locked core with EN falling 0.30 to 0.60 ns before a REF edge,
in 20 ps steps, and judges each of the sixteen gatings on the wake after 5 us (`gating_wake`,
the wake row's 12% of T/16 from 20 ns) and on the step that gating leaves on VCTRL
(`gating_step`, the gating step's 0.5 mV). Each half of the sweep locks once from a cold start,
aims every EN fall at a REF edge extrapolated from the locked run, and fails where a run misses
its lead by more than 15 ps. CI judges slow_cold, where the lock control is slowest, and `make
gating-corners` runs the other corners. ARM falls on a MID edge at every lead, so each
comparison ends whole: VCTRL steps by 0.23 to 0.33 mV and the wake reads 4.91% to 5.73% at
slow_cold, 0.15 to 0.18 mV and 3.50% to 3.90% at typical, 0.10 to 0.12 mV and 4.02% to 4.57% at
slow, -0.31 to -0.22 mV and 2.37% to 2.76% at fast_hot, and 0.12 to 0.17 mV and 6.42% to 6.92%
at fast (`signoff sim` of the sweep at each corner, schematic).

The relock rows are judged at typical, the rated corner, and at slow_cold, the slowest ring, to
bound CI time. `make wake-from-zero` also runs slow, where the cold start after the recovery is
slowest: the core relocked there in 197.3 ns (a `relock` run at slow on b156e74, schematic, not
yet rerun on this tree), 2.7 ns inside the limit, and no row judges it. The `relock` bench wakes
the core with VCTRL at 0 V and a clear cold flag and ends 230 ns later, eight periods of the
slowest ring past the limit. Its lock is the loop bench's (REF to FB within 1% of the period),
kept for at least eight periods to the end of the run.

The line delay (`no_harmonic`) and the lock detection compare FB with REF, two loop outputs of
identical tap drivers. Until 987ca01 they compared FB with clk0out, which REF leads by 6.5 ps at
typical and 31 ps at slow_cold, so those figures read low by up to 1.1% of the period. Against the
clean-clone run of 987ca01 on the same machine, these figures moved in that of deb5790, before
the pump redesign:

- `no_harmonic` from 0.992 to 1.003 periods to 0.998 to 1.004;
- `lock_time` at slow_cold from 49.4 to 55.0 ns, and at slow from 50.3 to 44.4 ns;
- `loop_ripple` at slow_cold from 3.60 to 3.90 ps, since REF's own edge now enters it;
- `spacing` at slow_cold from 4.50% to 5.14% and `half_period` there from 3.70 to 4.58 ps, since
  the measured window now ends 248 ns after RST instead of 300 ns;
- the mismatch sigmas by up to 0.07% of T/16 either way, since each sample now ends at 100 ns
  instead of 200 ns. Spacings 2 and 3 read 2.98% and stay met; no row changed state.

The pump bench (`cp`) puts one 200 ps UP pulse and then one 200 ps DN pulse on the control node
held at 0.8, 0.9 and 1.0 V, the range of the lock points, and prints each charge.
`pump_direction` is the smallest of the charges added and taken, 5.86 fC at slow to 9.69 fC at
fast. At ss, 1.62 V, -40 C with low passives, near its lock voltage of 0.94 V, a pulse adds
8.29 fC and takes 9.28 fC at 0.9 V, and 8.13 and 9.35 fC at 1.0 V; the DC up and down currents
part by 1.2% there and by 0.5% at ff, 1.98 V, -40 C with high passives. With UP and DN swapped
`pump_direction` reads negative.

The loop bench prints VCTRL's step at gating (10 ns after EN falls against VCTRL as it falls) and
at wake (20 ns after EN rises against VCTRL as it rises) apart from the droop between them
(`gated_droop_mv`), each step a time-weighted mean over 2 ns, and HOLD's mean offset from VCTRL
over the ripple window.

Every unmet row is in signoff/pending with its cause, as are the parts not built yet: the drawn
line's return into the core, the model's long records, the test logic with its flow, the
datasheet and the logic's planted fault.

The typical figures that the rows do not judge: lock in 57.2 ns, spacing error 3.54%, half-period
error 2.66 ps, duty cycle 52.0%, gated current 0.80 uA, HOLD 0.40 mV from VCTRL, and the control
voltage held within 0.16 mV over the 5 us gated interval. Each block's share of the power is under
Review runs.

## Behavioural model

`model/bertap_model.sv` is a real-number model of the core with its ports, for the test logic's
bench and for records too long for the transistors. It builds the ring period from the gating
NAND's rise and fall and fourteen inverter rises and falls, the line from a table of stage delay
against VCTRL plus a per-stage offset (`stage_offset_k`, zero unless a bench sets unequal
spacings), and the loop from the pump's up, down and boost currents on the control capacitance,
with the hold leakage while gated. The phase detector pairs edges as the transistors do: it is
armed on MID after four REF edges from a cold start and one after a wake, and the boost sinks with
DN until a comparison's DN lead falls below 0.12 of the period. The lost-lock recovery (RSTC for
32 REF edges, the ring watchdog) is not modelled.

The `model` bench sets every parameter from block simulations at its corner and is never given
the ring frequency. It simulates the three kinds of ring stage with their real loads (the NAND
loaded by the first inverter, an inverter by the next, the last inverter by the NAND and the
isolation buffer), one line stage between two others with tap drivers and samplers at fourteen
VCTRL values, and the pump's DC currents, boost current, hold leakage, control capacitance and
the phase detector's reset pulse. It writes the parameters to `bertap_model.params` in its run
folder, runs the model and its testbench (`model/bertap_model_tb.sv`) in Icarus, and compares the
model's ring with the transistor ring of the `ring` deck at the same corner.

| Corner | Model ring (MHz) | Transistor ring (MHz) | Error | Model lock from reset (ns) |
|---|---|---|---|---|
| typical | 514.9 | 506.6 | 1.64% | 37.5 |
| slow | 374.6 | 370.7 | 1.07% | 68.7 |
| slow_cold | 358.3 | 354.5 | 1.08% | 63.4 |
| fast | 701.5 | 690.4 | 1.62% | 40.1 |
| fast_hot | 647.8 | 638.1 | 1.52% | 32.9 |

The figures are from the `model` bench in the sign-off run of this tree (model, with parameters
from the schematic). The model's ring runs about 1.5% fast at every corner, because each stage is
measured once with an edge shaped by one driving stage. The model locks sooner than the
transistors (57.2 ns at typical, 82.2 ns at slow), since its pump steps VCTRL by the whole charge
of each comparison at once and its bias needs no settling; only its ring frequency is judged. The
ring resistor slip of the planted faults moves the model's ring too and fails
`model_ring_freq_typ`.

`make model-records` runs the bench above and then a thousand wakes on the model with each
corner's parameters, gated for 1 to 50 us (uniform, fixed seed), each judged over four periods
from 20 ns after enable (`model/bertap_model_wakes_tb.sv`). No wake missed the 12% wake row at
any corner: the worst read 0.65% (typical), 0.58% (slow), 1.64% (slow_cold), 0.48% (fast) and
0.14% (fast_hot), no more than each corner's locked spacing error, and the control node moved by
at most 0.16 mV on average over the gated intervals (slow, where the pump's off-state currents
charge it up). The model has no transient of the pump's bias at a wake and no leakage that grows
with droop, so it does not reproduce the schematic's wake error (Longest gated interval, below,
about 50 us at slow). The record of the longest gated interval against the schematic's figure is
not built and stays in signoff/pending.

## Drawn delay line

![bertap_dline as drawn](doc/bertap_dline.png)

`make layout` runs layout/bertap_dline.tcl in batch Magic with the kit's magicrc and writes
build/gds/bertap_dline.gds; `make layout-png` renders the picture above from it (generated by
layout/bertap_dline_png.py with the kit's KLayout colours). The script places the kit's device
generators, one finger each, and draws every wire itself:

- Each starved inverter is one column: the 4/0.15 pfet next to a VDD rail on the centre line, the
  2/0.15 switch, the 7/0.2 starver and a VCTRL strap at the outer edge. The lower row is the upper
  one turned 180 degrees, so every inverter's input and output pins lie 6.06 um from the centre.
- Stages 2q and 2q+1 form a quad 8.2 um wide: the upper row holds the first inverter of 2q and the
  second of 2q+1, the lower row the first of 2q+1 and the second of 2q (A B over B A). Both stages
  of a quad have their centroid at the same point and join their halves with the same diagonal
  route (metal3 across, metal4 down or up), one the mirror image of the other.
- Next to each first inverter stands the dummy inverter that copies a tap driver's input, next to
  each second inverter the tap driver's input inverter; the main, loop and test inverters sit in a
  tier beyond the VCTRL strap, fed by a metal3 riser. Strips that carry supply current keep their
  metal1; a signal strip stays on local interconnect with one contact.
- Shorted dummy columns and units close both ends of both rows; VSS and VDD rails and the two
  VCTRL straps are joined by metal3 straps outside them. Every port is labelled on metal in the
  top cell.

`signoff/dline.toml` (kind analog) signs the line off alone on this tree: DRC clean in KLayout's
deck and Magic's full rules, LVS matched, 5414.5 um2, and its two rows met on the extracted
netlist (SIGNOFF PASS). Its LVS reference is the schematic without the estimated wire loads
(`Cwire_*`), which `make layout` writes to build/lvs; the core's schematic runs still carry them.

| Row (signoff/dline.toml) | Limit | Result (extracted) | Worst at |
|---|---|---|---|
| spacing_spread: largest deviation of a rising spacing from the mean, line alone at VCTRL = VDD | 2% | 0.30% to 0.64% | slow |
| node_cap_spread: largest difference between stages S1 to S16 in one kind of node's capacitance (design review R8) | 2% | 0.48% | one figure |

The extracted wiring puts 5.43 fF on each first-inverter output (HALF), 3.64 fF on each stage
output and 1.66 fF on each starved tail (`nodecap`, `scripts/bertap_nodecap.py` on the extracted
netlist), 6.4 fF on each tap driver's internal node and 1.25 fF on each clock output. The
schematic estimates 1 fF on each stage node and 3 fF on each clock. At VCTRL = VDD the extracted
line takes 1.43 ns from REF to FB at typical, against 1.10 ns for the schematic without wire loads
(`dline` bench, 1.28 to 1.31 times over the five corners).

The core's rows are not yet judged on the extracted line. With its layout key in
signoff/bertap.toml and signoff/crossings.toml, the ring bench reads `line_min` at 0.764 periods
at fast_hot (0.8 allowed) but 0.908 at ss, 1.62 V, -40 C with low passives (0.693 on the
schematic), where the loop also fails to lock within 200 ns, and the power bench read 4.36 mW
at typical with an earlier cut of the layout (4 mW allowed), the line alone 2.71 mW against 2.03. Both rows are met on the schematic and may not be
given up, so signoff/pending keeps the line's return into the core open until the line's sizes and
the core's power budget allow for the drawn wiring (Design failures, Drawn delay line).

## Review runs

These make targets run outside CI. Their figures are from the schematic. The gated-current and
hold-leak rows are from this tree; the wake-from-zero and mismatch-table rows from b156e74, the
tree before the supply switch, whose tap drivers had 1.6 um input pfets and whose lock control
had 0.15 um pfets throughout (the line alone, as the mismatch table runs it, differs from this
tree only in that input pfet); the pump-mismatch, power and comparison rows from 0f3b717, whose
tap drivers had 1 um input pfets and 1.25 um pull-ups; the others are from 987ca01 or an earlier
tree, with the line delay still measured from clk0out and the earlier pump, and are not yet
rerun.

| Target | Case | Result |
|---|---|---|
| `arming` | wake armed from line delays of 0.6, 0.9, 1.1 and 1.4 periods, typical | locks at 0.9987 periods from each |
| `hold-leak` | wake after 5 us gated with 0.4 nA and 2 nA on VCTRL, slow and fast_hot (the tree with 1.8 um tap input pfets, one step before this one) | droop 0.84 and 3.65 mV (slow), 1.14 and 4.56 mV (fast_hot); wake spacing error 8.50% and 26.7% (slow), 2.57% and 4.72% (fast_hot) |
| `wake-from-zero` | wake with VCTRL at 0 V, typical, slow_cold and slow (b156e74) | the ring watchdog trips the recovery and the core relocks with 16 phases in 141.6 ns (typical), 184.0 ns (slow_cold) and 197.3 ns (slow) |
| `pump-mismatch` | I_up minus I_dn, 20 samples, typical | sigma 1.79% of the nominal current (1.48% with the earlier pump of eight units a side) |
| `power` | each block's share, typical (0f3b717) | ring 0.42, isolation buffer 0.04, line 2.03, PFD 0.43, lock control 0.22, pump and hold buffer 0.49 mW; 3.63 mW in all |
| `stage-table` | line delay against VCTRL, five corners | at 1.6 V: 0.79 to 1.55 ns; the lock points lie between 0.80 and 0.95 V |
| `mismatch-table` | each device group's share of the spacing sigma, typical (b156e74) | 2.21% of T/16 in spacings 0 to 14 and 2.46% in spacing 15 from the line, below |
| `comparison` | each device's share of the loop's static offset, typical (0f3b717) | 6.8 ps, 5.46% of T/16, in spacing 15, below |
| `gated-current` | each block's supply current 5 us after gating, fast_hot (this tree) | 12.66 uA in all, 0.008 uA of it in the switched line, below |
| `crossings` | each block's bench at the three crossings | every block works: ring 447 to 538 MHz, reset within 1.4 mV of VDD in 50 ns, hold droop at most 0.18 mV, PFD monotonic to 5 ps, lock control arms after four REF edges; pump up and down currents part by 5.4% at ff, 1.98 V, -40 C with high passives |

### Longest gated interval

Without bench leakage the control node droops 0.135 mV over the 5 us gated interval at slow and
0.286 mV at fast_hot (`gated_droop_mv`, sign-off run of this tree), and the wake reads 4.26% and
2.76%. With the bench leakage of `hold-leak` the wake reads 8.50% after 0.84 mV of droop and
26.7% after 3.65 mV at slow, so at slow it reaches the 12% row at about 1.4 mV of droop (linear
between the two runs), while at fast_hot it reads 4.72% after 4.56 mV. The droop is a leakage
current on a fixed capacitance, so it grows in proportion to the gated time: at slow, 0.027 mV
per us, it reaches 1.4 mV after about 50 us; at fast_hot, 0.057 mV per us, 4.56 mV takes 80 us
and the wake is still met there. The longest gated interval that still meets the wake row is
therefore about 50 us, set by slow. A longer interval wakes with a larger spacing error that the
loop removes within its lock time. Once the droop lengthens the line to about 1.3 periods, the
lock control's recovery relocks from a cold start, within the lock-time limit from any starting
line delay (arming rows from 1.4 to 2.0 periods, `relock` from 0 V).

### Line mismatch by device group

`make mismatch-table` moves the VT of each of the 280 transistors in S0 to S17 and TD0 to TD16
by plus and minus the kit's sigma at its size, one device at a time. The schematic line runs alone
at typical with VCTRL at 0.8815 V, where REF to FB is one 2 ns period, and carries its samplers,
test pins and loop input gates. Each rising-edge shift becomes a closed-loop spacing change by
spreading the change of REF to FB evenly over the sixteen stages, as the loop does (the line's
own response to VCTRL departs from that by at most 0.01% of the change), and the shares add as
root-sum-square. The table below is from `make mismatch-table` on b156e74, which took about 16
minutes of wall time and 46 CPU minutes on three ngspice processes.

| Group | W/L (um) | Sigma VT (mV) | Spacings 0 to 14, rms (ps) | (% of T/16) | Spacing 15 (ps) | (% of T/16) |
|---|---|---|---|---|---|---|
| Stage, first inverter starver | 7/0.2 | 3.9 | 2.28 | 1.83 | 2.28 | 1.82 |
| Stage, first inverter switch | 2/0.15 | 11.2 | 0.58 | 0.46 | 0.57 | 0.46 |
| Stage, first inverter pull-up | 4/0.15 | 7.6 | 0.04 | 0.03 | 0.04 | 0.04 |
| Stage, second inverter pull-up | 4/0.15 | 7.6 | 0.61 | 0.49 | 0.61 | 0.49 |
| Stage, second inverter switch | 2/0.15 | 11.2 | 0.07 | 0.06 | 0.07 | 0.06 |
| Stage, second inverter starver | 7/0.2 | 3.9 | 0.01 | 0.01 | 0.02 | 0.01 |
| Stage, dummy gate pfet and nfet | 1/0.15 | 15.1, 20.4 | 0.08 | 0.06 | 0.09 | 0.07 |
| Tap driver, input nfet | 2/0.15 | 11.2 | 0.86 | 0.69 | 0.63 | 0.51 |
| Tap driver, main pfet | 2/0.15 | 10.7 | 0.95 | 0.76 | 0.68 | 0.55 |
| Tap driver, the other six devices | | 10.7 to 39.2 | 0.05 | 0.04 | 0.04 | 0.03 |
| REF path (TD0, eight devices) | | 10.7 to 39.2 | 0.24 | 0.20 | 1.21 | 0.96 |
| FB path (TD16, eight devices) | | 10.7 to 39.2 | 0.07 | 0.06 | 1.12 | 0.89 |
| Root-sum-square total | | | 2.76 | 2.21 | 3.08 | 2.46 |

Against the mismatch rows of the sign-off run of b156e74 (20 samples of the whole core at
typical), the line accounts for 2.21% in spacings 0 to 14 where the run reads 2.01% rms (1.41% to
2.41%), and for 2.46% in spacing 15 where the run reads 5.82%, or 2.24% once each sample's
REF-to-FB offset is taken out.

- Spacing 15 misses its row through the loop, not the line. The PFD, pump and lock control hold
  REF to FB off one period by 0.40% of the period in sigma, and 15/16 of that lands in spacing 15.
  Resizing the line will not bring that row in.
- Three groups carry 87% of the line's variance over the sixteen spacings: the first
  inverter's starver (67%), the tap driver's main pfet (11%) and its input nfet (9%). A rising
  clock edge passes the first inverter's starved fall and the second inverter's free rise, so
  the other devices of a stage hardly count. TD0 drives both clk0out and REF, so the REF path
  also carries 0.72% of T/16 in spacing 0.
- With the main and loop pfets at 1.25/0.15 um the table read 2.53% in spacings 0 to 14, the
  main pfet alone 1.41%, above the sizing aim of 2.4%. At 2/0.15 um its share is 0.76% and the
  total 2.21%; the input pfet went from 1 to 1.6 um with it, and to 2 um with the supply
  switch, to hold the duty cycle (Design failures, Delay line).
- The kit's continuous models, which signoff loads, vary only VT in nfet_01v8 and pfet_01v8,
  with a size factor on the nfet. The table moves VT alone and leaves nothing of the kit's
  mismatch out. Its other omissions (the loop's offset, the ring, the gates on the spare loop
  outputs, falling edges) are printed with it.
- The first cut of this table read lower than the run, mainly because its bench left the
  samplers and test pins off the taps. Rerun that way on the devices of stage 8 and TD8, the
  main pfet's share falls to 39% of its loaded value, which alone takes the total for spacings
  0 to 14 from 2.53% to about 2.17%. That cut also left out the REF path's share of
  spacing 0 and the 1/16 that the loop takes from every other spacing.
- The table reads 10% above the run in spacings 0 to 14. A sigma from 20 samples is itself
  uncertain by about 16%, so the two agree.

### Gated current by block

`make gated-current` wires the core as the top with one supply for each block, runs a cold start
at fast_hot and gates the locked core at 150 ns. A second transient with a 5 ns step starts from
the node voltages at 170 ns, as in the loop bench, so no latch is left to a failed operating point,
and each supply's current is the mean from 3.98 to 4.98 us after gating, the loop bench's window.
The supply switch has a supply of its own, and a 0 V source between its header and the line reads
the line's current, which is the header's leakage; the gating sequence's block shares the lock
control's supply. The table is from `make gated-current` on this
tree (schematic, fast_hot).

| Block | Gated current (uA) | Share |
|---|---|---|
| Ring | 4.214 | 33.3% |
| Isolation buffer | 0.682 | 5.4% |
| Delay line and tap drivers, through the header | 0.008 | 0.1% |
| Supply switch's gate driver and clamps | -0.003 | -0.0% |
| Phase detector | 3.518 | 27.8% |
| Lock control and gating sequence | 2.576 | 20.3% |
| Charge pump and hold buffer | 1.445 | 11.4% |
| Control node | 0.223 | 1.8% |
| Total | 12.66 | |

- Before the switch the line and its tap drivers drew 16.1 uA and the lock control 9.9 uA of
  35.1 uA (Design failures, Gated current). The header, a 300/0.25 um pfet, now lets 0.008 uA
  into the line, whose rail has drooped toward VSS by the end of the window; the switch's own
  supply reads slightly negative there, as the rail's decoupling still discharges into the line.
- The lock control's logic cells have 0.2 um pfets; its fast path (the REF count's last flop,
  the ARM flop, REF's clock buffer and the gating path) and the gating sequence's clears keep
  0.15 um and carry most of their 2.58 uA.
- The ring, the phase detector, the pump and the isolation buffer still use 0.15 um pfets on VDD
  and now carry nearly all of the total, against the aim of 5 uA (listed).

### Comparison path mismatch by device

`make comparison` runs the phase detector and pump with the lock control's gates on REF, UP and
DN, the control node held at 0.886 V (the typical lock voltage) and REF and FB from identical
line stages and tap drivers at 500 MHz. The net pump charge per comparison at FB skews of -20 and
+20 ps gives the slope (0.078 fC per ps) and the skew of zero net charge, the static offset
(FB 4.9 ps late). At that skew the script moves the VT of each of the 247 transistors that
switch or carry current while the loop runs by 10 mV, one at a time, turns the change of net
charge into an offset change through the slope, and scales it by the kit's sigma at the
device's size. The run took 14 minutes of wall time and 41 CPU minutes on three ngspice
processes (schematic, typical, 0f3b717).

| Device | W/L (um) | Sigma VT (mV) | Offset sigma (ps) | (% of T/16) |
|---|---|---|---|---|
| PFD DN and UP complement output nfets | 1/0.15 | 20.4 | 2.49 and 1.55 | 1.99 and 1.24 |
| PFD DN and UP buffer first nfets | 0.5/0.15 | 44.2 | 2.37 and 1.17 | 1.90 and 0.93 |
| Hold buffer input pair | 4/0.3 | 4.0 | 1.52 and 1.49 | 1.22 and 1.19 |
| PFD flop Q pull-ups | 2/0.15 | 10.7 | 1.47 and 1.27 | 1.18 and 1.02 |
| PFD output crossing keepers | 0.42/0.15 | 23.3 to 55.5 | 0.08 to 1.08 each | 0.06 to 0.86 each |
| PFD FB and REF input gate nfets | 2/0.3 | 6.2 | 0.94 and 0.87 | 0.75 and 0.70 |
| Loop devices, all 215 | | | 6.82 | 5.46 |
| REF and FB stages and tap drivers, 32 | | | 5.34 | 4.27 |

With the input gates at 0.5/0.15 um the loop's share was 11.1 ps (8.87%), 62% of its variance
from those two nfets. It now reads 5.46% of T/16 against the aim of 1.5%, and the mismatch run
of 0f3b717 gave spacing 15 a sigma of 5.07% (5.82% in that of b156e74). The REF and FB loop
outputs' pfets (1.25/0.15 um in 0f3b717) carry 2.60 and 2.47 ps, since they now drive the larger
input gates. The REF and FB stages of the bench are
line devices, which the line's table counts.

## CI

`.ci/run` runs the unit tests, draws the delay line, then runs `signoff run` on each
configuration in signoff/ side by side, and prints signoff/pending. Each whole-core ngspice run
holds about 1 GB, so the Makefile caps each configuration's runs, 19 in all: the clean-clone run
of 22b0999, whose five configurations each started as many runs as there are cores, went past the
machine's 24 GB and the kernel killed its loop runs. On a clean clone of 235e26d with an empty
HOME CI took 77.3 minutes of wall time and 513.7 CPU minutes on 8 cores, with bertap and crossings
at SIGNOFF OPEN, dline, powerup and arming at SIGNOFF PASS and all four planted faults caught.
The clean-clone run of 47870b4, with the gating configuration (its two halves side by side) and
the lock control that takes ARM low on MID, took 62.9 minutes and 456.7 CPU minutes, with
bertap and crossings at SIGNOFF OPEN and the other four configurations at SIGNOFF PASS. The
clean-clone run of 8b211f3 took 56.4 minutes and 363.3 CPU minutes with the benches of 235e26d; on this
host a 40 ns copy of a wake with the same Newton iterations took 94.6 and 116.4 s alone minutes
apart after the run, so CPU minutes here move by a fifth or more from one run to the next. In
8b211f3's run the arming configuration's thirteen wakes at typical came on top of the 291.7 CPU
minutes and 45.1 minutes of the clean-clone run of 0914e0e. That is far above the 150 CPU minutes
that a 2-core machine can finish within two hours, and is listed in signoff/pending. A `loop` run
at typical took 23.0 CPU minutes alone, so most of the sum is the
benches' own cost, and the rest is the cores' sharing. Run by run, as timed in the clone of
d05f2ea (wall time of each single-threaded ngspice process with the cores shared), with the
power-up runs from the clone of b12c5c0:

| Runs | Minutes each | In all |
|---|---|---|
| `loop`, five corners and the slow crossing (lock, 5 us gated, wake) | 23 to 38 | 177 |
| `mismatch`, 20 samples | 3.0 to 4.2 | 74 |
| `relock`, typical and slow_cold | 11 to 14 | 25 |
| `powerup`, 1 ns ramp at five corners and 10 us ramp at typical | 21 to 36 | 172 |
| `cp`, five corners, and again under the swapped-pump fault | 0.7 to 1.8 | 10 |
| `model`, five corners, and again under the ring slip | 0.7 to 2.4 | 8 |
| `ring` at eight corners and crossings, and the rest | under 1.8 | about 10 |

The `cp` deck spent about 2.5 of its minutes in a 5 us transient of the pump's settling after
enable, a figure that no row judges. It now stands in its own deck (`make pump-settle`), which
leaves `pump_direction` and the other `cp` figures unchanged and takes `cp` from about 3.8 to
1.3 minutes a run; the `model` bench adds about 0.7 CPU minutes a corner. The lock transient
ends where the lock-time limit and the ripple window need it: RST falls at 52 ns, EN falls 248 ns
later, and the core stays gated while RST is high. Its edges need a tight truncation error
(`trtol=1`): with `trtol=2` the lock run took 28% fewer steps, but the ripple at slow_cold read
23 ps against 3.9 ps on an earlier tree.

## Use

Run the whole core at typical and print its figures:

    make typical

Run the behavioural model's bench at the five corners:

    make model

Draw the delay line, or draw it and render its picture:

    make layout
    make layout-png

Run the unit tests and the sign-off, as CI does:

    make test

Other make targets run the longer checks of the design review (`stage-table`, `crossings`,
`arming`, `arming-table`, `wake-from-zero`, `gated-current`, `hold-leak`, `pump-mismatch`, `pump-settle`, `power`,
`comparison`, `timed`, `model-records`); each writes under `build/`.
`mismatch-table` also reads the mismatch rows of a sign-off run, by default from
`build/signoff/bertap/spec` after `make signoff`, or from another run's spec folder:

    make mismatch-table MISMATCH_RUN=path/to/spec

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice
45, Magic and Netgen (signoff's DRC, extraction and LVS), Icarus Verilog (the model), the SKY130
kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (`.ci/run` installs the Python packages). The layout picture needs
the klayout module of `$PYTHON_EXE`. `signoff run` judges every row of signoff/bertap.limits.toml and of the
project's own configurations. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every unmet row with its best figure and every
part of the specification not built yet.
