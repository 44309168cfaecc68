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

RESULTS_TABLE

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
