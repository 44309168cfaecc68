# Bertap

Bertap is a gated 16-phase clock generator for the time-based error converter of a digital buck
controller: 500 MHz, 125 ps between taps, a hard macro in SKY130 at 1.8 V (rated 1.62 to 1.98 V,
-40 to 125 C). A NAND-gated ring makes one clock, an isolation buffer passes it into a delay line
of NMOS-starved inverter pairs, and a phase detector with a current-steering charge pump sets the
line's control voltage so that its sixteenth stage lands exactly one ring period after clk0. Each
stage is then one sixteenth of the ring period at every corner. While the converter stops the
ring, the control voltage is held on MIM capacitance with every switch on it bootstrapped, so the
phases are right again a few periods after enable.

```
 EN ──> [ring: NAND + 14 INV, poly RC] ──> [isobuf] ──> S0 ─ S1 ─ ... ─ S15 ─ S16 ─ S17
                                                        │    │          │     │
                                                       TD0  TD1  ...  TD15  TD16
                                            main ──>  CLK0 CLK1      CLK15  (10 fF)
                                            test ──>  TST0 TST1      TST15
                                            loop ──>  REF  (MID at TD8)      FB
                                                        │                     │
 EN, RST ──> [lockctl] ──ARM──> [PFD] <─────────────────┴─────────────────────┘
                 │ CPEN BOOST RSTC   │ UP UPB DN DNB
                 v                   v
               [ctrl: 2 pF MIM, reset T-switch] <── VCTRL, HOLD ── [pump + hold buffer]
```

Each stage is two identical inverters whose pull-downs are starved by one NMOS on VCTRL. Either
edge passes one starved fall and one free rise, so a stage's rise and fall delays are equal by
construction and the clock's duty cycle is carried down the line. The lock control releases the
phase detector on the rising edge of MID, the line's midpoint, after counting four REF edges at a
cold start or one at a wake. The next two events are then the FB edge of the counted REF edge and
the following REF edge, so no harmonic pairing can be reached for any line delay below two
periods.

## Blocks

| Block | File | Ports |
|---|---|---|
| Ring | circuits/bertap_ring.spice | EN OUT VDD VSS |
| Isolation buffer | circuits/bertap_isobuf.spice | IN OUT VDD VSS |
| Delay line and tap drivers | circuits/bertap_dline.spice | IN VCTRL CLK0..CLK15 TST0..TST15 REF MID FB VDD VSS |
| Phase detector | circuits/bertap_pfd.spice | REF FB ARM UP UPB DN DNB VDD VSS |
| Lock control | circuits/bertap_lockctl.spice | EN RST REF MID UP DN ARM CPEN BOOST RSTC VDD VSS |
| Charge pump and hold buffer | circuits/bertap_cp.spice | UP UPB DN DNB CPEN BOOST VCTRL HOLD SENSE VDD VSS |
| Control node | circuits/bertap_ctrl.spice | VCTRL RSTC HOLD VDD VSS |
| Top | circuits/bertap.spice | EN RST CLK0..CLK15 TST0..TST15 VDD VSS |

RST must be held high for at least 50 ns after power-up. It pulls the control node to VDD, the
shortest line delay, and the loop then locks within the lock-time row below. EN high runs the ring,
EN low stops it and holds the loop.

## Results

All figures below come from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout), in `signoff run signoff/bertap.toml` and `signoff run
signoff/crossings.toml` on this tree. Each is the worst over the row's corners: typical (tt,
1.80 V, 27 C), slow (ss, 1.62 V, 125 C), slow_cold (ss, 1.62 V, -40 C), fast (ff, 1.98 V,
-40 C) and fast_hot (ff, 1.98 V, 125 C), with the passives following the transistors.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| ring_freq_typ | 475 to 525 MHz | 506.7 MHz | typical | met |
| ring_freq | 300 to 800 MHz | 354.6 to 693.3 MHz | slow_cold | met |
| function_typ, function | 16 phases | 16 | every corner | met |
| spacing | 12% of T/16 | 6.57% | slow | met |
| half_period | 10 ps | 5.66 ps | slow | met |
| lock_time | 200 ns | 50.3 ns (17.4 at fast) | slow | met |
| no_harmonic | 0.98 to 1.02 periods | 0.992 to 1.003 | slow_cold | met |
| loop_ripple | 5 ps | 3.60 ps | slow_cold | met |
| power_typ | 4 mW | 3.62 mW | typical | met |
| cp_amp_phase_margin | 60 deg | 87.8 deg | fast_hot | met |
| wake | 12% of T/16 | 22.6% (13.3% at typical) | slow | unmet |
| gated_current | 15 uA | 41.7 uA | fast_hot | unmet |
| mismatch_spacing_00 to _14 | sigma 3% of T/16 | 1.93% to 3.21%, seven rows above 3% | typical, 20 samples | unmet |
| mismatch_spacing_15 | sigma 3% of T/16 | 7.62% | typical, 20 samples | unmet |
| line_min (project row) | 0.8 periods | 0.594 | fast_hot | met |
| spacing_stretch | 6% | 6.57% | slow | stretch, missed |
| duty_stretch | 47% to 53% | 48.55% to 49.95% | slow_cold | stretch, met |
| model_ring_freq, logic_*, flow_* | | not built yet | | pending |

At the crossings (`signoff/crossings.toml`) the ring runs at 447 to 538 MHz and the shortest
line is 0.43 to 0.68 periods. At ss, 1.62 V, -40 C with low passives the loop locks at 1.008
periods with all 16 phases in their slots, but misses the spacing (12.5%), half-period (10.6 ps)
and wake (19.3%) limits there. Both planted faults (pump UP and DN swapped, ring resistor length
slip) are caught.

Every unmet row is in signoff/pending with its cause, as are the parts not built yet: the drawn
line, the behavioural model, the test logic with its flow, the datasheet and two planted faults.

The typical figures that the rows do not judge: lock in 34.7 ns, spacing error 4.1%, half-period
error 2.3 ps, duty cycle 49.3%, gated current 2.0 uA, and the control voltage held within 0.2 mV
over the 5 us gated interval. Each block's share of the power is under Review runs.

One `loop` run (lock, 5 us gated, wake) takes 10 to 20 CPU minutes by corner (14.4 at typical),
more than the 8 minutes that the plan allowed, because every step of the 900-device core costs
about 9 ms. `.ci/run` on a clean clone took 36 minutes of wall time (153 CPU minutes) on 8 cores.

## Review runs

These make targets run outside CI. Their figures are from the schematic.

| Target | Case | Result |
|---|---|---|
| `arming` | wake armed from line delays of 0.6, 0.9, 1.1 and 1.4 periods, typical | locks at 0.9987 periods from each |
| `hold-leak` | wake after 5 us gated with 0.4 nA and 2 nA on VCTRL, slow and fast_hot | droop 0.6 and 3.4 mV (slow), 0.5 and 4.0 mV (fast_hot); spacing 15 at wake 22.5% and 22.8% (slow), 9.9% and 9.6% (fast_hot), all unmet at slow |
| `wake-from-zero` | wake with VCTRL at 0 V, typical and slow_cold | no clk0out edge: the recovery counts REF, which the starved first stage stops (listed) |
| `pump-mismatch` | I_up minus I_dn, 20 samples, typical | sigma 1.48% of the nominal current (before the hold-buffer changes, which leave the mirrors alone) |
| `power` | each block's share, typical | ring 0.42, isolation buffer 0.04, line 2.06, PFD 0.32, lock control 0.22, pump 0.38 mW (before the last pump and loop-output changes) |
| `stage-table` | line delay against VCTRL, five corners | at 1.6 V: 0.79 to 1.55 ns; the lock points lie between 0.80 and 0.95 V |
| `crossings` | each block's bench at the three crossings | every block works: ring 447 to 538 MHz, reset within 1.4 mV of VDD in 50 ns, hold droop at most 0.18 mV, PFD monotonic to 5 ps, lock control arms after four REF edges; pump up and down currents part by 5.4% at ff, 1.98 V, -40 C with high passives |

The hold run shows that the wake row is not limited by the hold: the spacing at wake hardly moves
between 0 and 2 nA of leakage. The pump's bias takes 25 to 34 ns to settle after CPEN rises, so
the loop has little gain in the first 20 ns.

## Use

Run the whole core at typical and print its figures:

    make typical

Run the unit tests and the sign-off, as CI does:

    make test

Other make targets run the longer checks of the design review (`stage-table`, `crossings`,
`arming`, `hold-leak`, `pump-mismatch`, `power`, `timed`); each writes under `build/`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice
45 and the SKY130 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (`.ci/run` installs
the Python packages). `signoff run` judges every row of signoff/bertap.limits.toml and of the
project's own configurations. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, which lists every unmet row with its best figure and every
part of the specification not built yet.
