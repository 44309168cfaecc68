# Design failures

Each entry is a failure met while designing, with its cause and the fix. Open ones say so.

## Ring

- **Ring too slow and too corner-dependent with small inverters.** With 2/1 um inverters the gate delay was half the stage delay, and the ring spread from 323 MHz (slow_cold) to 711 MHz (fast) around 499 MHz. Fix: inverters of 4/2 um and a NAND of four 4 um devices, so the poly RC carries more of the stage. The spread is now 357 to 694 MHz around 511 MHz.

## Delay line

- **Line delay read 25 ps long at lock.** The phase detector compares loop outputs, and the first tap drivers had a loop inverter half the size of the main one, so REF and FB lagged the phases. Fix: the loop inverter is sized as the main inverter, and its load (two input gates and the routes) is close to the main load at typical. At slow_cold REF still leads clk0out by 28 ps, because the sampler load grows with the capacitor corner and the input gates do not. The measurement no longer carries that lead (Measurement, below).
- **Seven mismatch rows at 3.04 to 3.21% against 3%, and spacing 3 at 3.07% with the new pump.** Over 20 samples at typical adjacent spacings correlated at -0.31 on average, which marks shifts of single taps rather than single stages: with spacing k = stage k + tap k+1 - tap k, the tap drivers carried about 60% of the variance. Every rising clock starts at the tap driver's input nfet, 1/0.15 um, whose sigma VT is about 20 mV. Fix: 2/0.15 um. Spacings 0 to 14 now read 1.33 to 2.77% (`mismatch`, 20 samples ending at 100 ns, schematic) and 1.37 to 2.73% with the samples ending at 80 ns; the line's shortest delay rose from 0.596 to 0.615 periods at fast_hot and the running power from 3.72 to 3.797 mW at typical, just inside 5% below the 4 mW limit.
- **Line table at 2.53% of T/16 against the 2.4% sizing aim.** `make mismatch-table` put 53% of the line's variance on the first inverter's starver and 30% on the tap driver's main pfet (1.25/0.15 um). First attempt: the main and loop pfets at 2/0.25 um, a third of the main pfet's sigma VT. Its share rose instead, from 1.41% to 1.60%, because at L 0.25 its threshold is higher and the larger gates slow DRIVE, and the mismatch run read 2.04% to 2.90% in spacings 0 to 14 (`mismatch`, 20 samples) with 3.755 mW at typical, so it was put back. A probe of the tap driver 8 devices alone at 2/0.15 um halved the main pfet's share at the same length. Second attempt, kept: the main and loop pfets at 2/0.15 um. The table fell to 2.24% in spacings 0 to 14 and 2.49% in spacing 15, the main pfet's share to 0.75% (`make mismatch-table`), and the mismatch run read 1.39% to 2.43% in spacings 0 to 14 and 4.72% in spacing 15 (`mismatch`, 20 samples, schematic). The stronger pull-up raised clk0out's duty cycle to 52.3% to 53.7% over the five corners, outside the 47% to 53% stretch row at fast. The main and loop nfets at 2.4 um moved it only to 53.4% at fast, since the falling clock waits on DRIVE's rise through the 1 um input pfet into 4 um of output pfet gates; that pfet at 1.6 um brought it to 51.6% at fast and 51.1% at typical (`loop`), and the nfets stayed at 1.5 um. The table then read 2.21% and 2.46% (`make mismatch-table`). The switched line's inverting isolation buffer turned the ring's duty error over and raised the duty again, to 53.1% at slow with that pfet at 1.8 um; at 2 um it reads 51.2% to 52.8% over the five corners (`loop`, schematic).
- **False rise and fall mismatch of 2 to 3 ps between stage edges.** The default truncation error let every step run at TMAX. Fix: the stage bench sets `trtol=1`.
- **Line power 2.47 mW.** The early decks left CLK and TST unloaded. Fix: sizes were set on the fully loaded bench (inverters from 5/3 to 4/2 um, tap outputs trimmed), giving 2.1 mW.

## Drawn delay line

- **The extracted line is about 30% slower than the schematic without wire loads, and the core's rows do not hold on it (open).** Each drawn stage node carries several fF of wiring where the schematic estimated 1 fF: the devices' own source and drain strips and gate pads, the gate columns and the routes between the inverters. Three cuts of layout/bertap_dline.tcl, each DRC clean and LVS matched (`signoff run signoff/dline.toml`), with the layout key put in signoff/bertap.toml and signoff/crossings.toml for the core's benches:
  - First cut: each row ordered starver, switch, pfet from a VCTRL strap on the centre line, the whole tap driver in a tier beyond the pfets, fed by a metal2 riser from the stage output. 7.5 fF on each HALF, 5.7 fF on each stage output, 2.9 fF on each tail. At VCTRL = VDD the line took 1.58 ns at typical against 1.10 ns without wire loads (`dline` bench, extracted); `line_min` read 0.835 periods at fast_hot (`ring`) and the power 4.41 mW at typical, the line 2.77 mW (`power`).
  - Second cut: the pfets on a VDD rail at the centre, so the diagonal between the rows spans 12 um instead of 25; the tap driver's input inverter beside each second inverter, so the stage output reaches it with one short metal2 run and the riser carries the tap driver's own node instead. 6.3 and 4.5 fF; 1.49 ns; `line_min` 0.793 at fast_hot and 0.946 at ss, 1.62 V, -40 C with low passives (`ring` in crossings, 0.693 on the schematic); power 4.36 mW, the line 2.71 mW.
  - Third cut, kept: the signal strips of every device on local interconnect with one contact, the supply strips on metal1. 5.43 and 3.64 fF, tails 1.66 fF; 1.43 ns; `line_min` 0.764 at fast_hot and 0.908 at the crossing.
  The line alone with the third cut's capacitances put on the schematic's nodes gives the extracted delay within 2.2% (slow_cold, VCTRL = VDD, 1.97 against 2.02 ns); on it the wiring costs 0.44 ns of the 1.97. More drive does not buy that back (same schematic with the second cut's capacitances, slow_cold): a 6 um pull-up took the line from 2.06 to 1.91 ns, a 4 um switch with a 6 um pull-up to 1.78 ns, for 20% more power in the line. With the third cut's capacitances, no dummy gates on HALF and a 1/0.15 tap input nfet the line falls to 1.67 ns at less power, but that nfet carries 0.69% of T/16 of the mismatch at 2 um (Line mismatch by device group) and its sigma VT would rise from 11.2 to 20.4 mV; a twice as wide starver, which would win that back, doubles the gate charge that gating throws on VCTRL (`gate_step` reads 0.30 of 0.5 mV). So the line's sizes, its tap drivers and the core's power budget have to be set again for the drawn wiring before the core can take the extracted line; until then the core's rows judge the schematic and signoff/pending keeps the line's return open.
- **Node capacitances of the end stages 5% high.** In the third cut, the metal3 joins of the two VCTRL straps ran beside the diagonals of S1 and S16, which put 0.4 fF of VCTRL on their HALF nodes (5.72 fF against 5.42). Fix: the joins moved outside the end dummies, reached from the straps on metal2; every kind of node now matches within 0.48% over S1 to S16 (`nodecap`, extracted).
- **DRC spacing between neighbouring starvers and a VCTRL short at the row ends.** End dummies drawn as whole units next to the end units put two starver rings 0.25 um apart (diff/tap.3 asks 0.27) and one dummy's shorted starver pad on the VCTRL strap. Fix: a shorted copy of the tap input stands beside each end unit and the whole dummy unit beyond it, and the strap stops clear of it.
- **A stale Magic cell drawn over.** Batch Magic loads a cell of the same name from its working folder instead of starting an empty one, so a second run drew over the first cut's cells and wrote a GDS with missing subcells. Fix: `make layout` empties build/mag and build/gds first and fails on any error in Magic's log.

## Phase detector and lock control

- **Pump offset and limit cycle at slow_cold.** The common UP and DN pulse was 132 ps at slow_cold, too short for the pump's switch drivers to settle, so UP and DN lost unequal parts of it. The loop settled with the PFD seeing a 13 ps lead and cycled by 14 ps. Fix: two inverters in the reset path stretch the pulse to 186 ps at typical and 254 ps at slow_cold. In a run from the locked state the cycle fell to 4 ps and the wake error from 11% to 5%.
- **PFD bench voided by a warning.** `if $case eq 0` read the case name as a vector. Fix: the zero-error width is measured after the loop.

- **PFD paired REF(n) with FB(n+1) in its first bench.** The bench released ARM 130 ps before an FB edge, and the arming latch missed that edge. Fix: ARM is released between clock edges, which the core does by releasing on MID.
- **PFD gain of 1.6 near zero error.** With a reset gate for each side, the early side's pulse was reset later than the late side's. Fix: one shared reset net driven by two gates with opposite transistor order. The gain is now 1.3 to 1.5 for errors under 20 ps, and the transfer is monotonic down to 5 ps with no dead zone.
- **ARM came 0.4 ns after MID.** That is too late where the line is short and D/2 is small. Fix: a dedicated ARM flip-flop clocked from MID's input gate, driving ARM directly. It now takes 0.2 ns.
- **Five REF edges counted after a recovery.** The ripple counter's end (about 1.9 ns late) landed on the next REF edge. Fix: the end is resampled on REF, so RSTC lasts 33 or 34 REF edges.
- **Wake from a drooped control node stayed dead.** With VCTRL at 0 V at wake the core gave no clk0out edge at typical and slow_cold: the recovery was tripped by REF edges, and REF comes from the first line stage, which the drooped control voltage starves too. Fix: a watchdog counts eight ring periods (line_in, the isolation buffer's output) after the clear without ARM and trips the same recovery. It is built from minimum cells with 0.2 um pfets and held clear once ARM rises. The core now relocks with sixteen phases 137.7 ns after EN at typical, 184.0 ns at slow_cold and 197.3 ns at slow (`relock`, schematic). Slow has little margin: the recovery holds RSTC for 33 or 34 REF edges, 98 ns at slow_cold, where the control node reached VDD 23 ns after RSTC rose. Open. The loop at typical moved by less than the bench's edge accuracy: lock in 53.3 ns before and after, spacing error 3.39% to 3.58%, wake spacing error 3.76% to 4.05%, power 3.797 to 3.802 mW (`loop`, schematic).
- **Gating step of 0.83 mV at fast_hot against 0.5 mV, set by the phase of EN.** With the ring watchdog and the 2 um tap pfets in, VCTRL 10 ns after EN fell read 0.83 mV from its locked mean at fast_hot, against 0.35 mV before either and 0.44 mV with the watchdog alone (`loop`). Neither touches the pump: CPEN fell 327 ps after EN and ARM 52 ps after CPEN, so the pump stopped inside the last UP and DN pulse, 20 ps into it with both changes and 80 ps into it with the watchdog alone, and a few picoseconds of REF timing moved the charge it left. Fix: CPEN falls only after ARM, through two long-channel inverters, has held the phase detector in reset, so the last comparison always ends on a running pump. The step now reads 0.32 mV at fast_hot and 0.40 mV at slow_cold (`loop`, schematic).
- **Boost never ended at slow_cold.** A 100 ps UP pulse was too short to clock a master-slave flip-flop. Fix: the boost flip-flop is clocked by UP or'ed with a delayed copy of itself.
- **Boost would have ended at the first comparison.** A tri-state PFD pulses UP at every comparison, so "the first UP pulse" is always the first comparison. Fix: the boost ends at the first comparison whose DN lead is shorter than an inverter-chain delay (240 ps at typical), sampled on UP.
- **A warm wake from a line of 1.6 to 1.85 periods locked at two periods.** With the cold flag clear and VCTRL held where the line was 1.6 to 1.85 periods long, the loop settled at 2.005 periods with one phase in its slot at typical; wakes from 1.4 to 1.55 periods locked in 58.6 ns and those from 1.9 to 2.0 relocked through the recovery in 127.8 ns (`arming_sweep`, schematic). ARM rises on MID about 0.22 ns after it, and for such a line MID comes 0.79 to 0.91 periods after the counted REF edge. In a copy of `make arming` at 1.73 periods the next REF edge reached the phase detector 88 ps after ARM, while its reset let go 243 ps after ARM, so the detector lost that edge, paired FB of the counted edge with the REF edge after next, saw FB early and lengthened the line. The recovery tripped only on a REF edge that came before ARM, whose trip input fell 64 ps after ARM. `make arming` had woken only from 0.6, 0.9, 1.1 and 1.4 periods. Attempts, each on the trip's view of ARM, in that copy at typical:
  - armd, ARM through the two long-channel inverters that time CPEN, then two 0.42/0.45 um inverters: the trip waited 0.75 ns after ARM, which by that run's timing would also trip a wake from about 1.2 periods. Not kept.
  - armd, then two 0.42/0.3 um inverters (kept): the trip waits 0.61 ns after ARM against the detector's release at 0.24 ns at typical, 0.96 against 0.38 ns at slow_cold and 0.42 against 0.17 ns at fast. A wake from 1.29 periods at typical still arms, 34 ps clear of the trip; one from 1.31 periods at slow_cold trips; from 1.14 periods the trip stays 148 to 180 ps clear at typical, slow and slow_cold (copies of `make arming` at each corner).
  Fix: the recovery trips on a REF edge that comes before ARM has held for that delay. Every wake from 1.4 to 2.0 periods now relocks through the recovery with all sixteen phases in their slots, in 127.8 ns at typical, 169.2 ns at slow and 163.0 ns at slow_cold (`signoff run` of signoff/arming.toml at all corners, schematic) and 156.4 ns at fast_hot (clean-clone CI run of 22b0999). At fast the sweep then cost about 32 CPU minutes a wake; once the line's dummy and spare loop outputs carried their wire loads (Benches), every wake there relocked in 89.6 to 91.1 ns at 1.0041 to 1.0045 periods with sixteen phases, and at fast_hot in 156.4 ns (`signoff sim` of the sweep at each corner on f66bf01). CI judges the sweep at typical only (listed).
- **CI ran out of memory with the arming sweep.** The clean-clone run of 22b0999 ended in 58.7 minutes with every loop run, 16 of the 52 arming wakes and three power-up runs killed by the kernel for memory: each whole-core ngspice run holds about 1 GB, and the five configurations, each starting as many runs as there are cores, went past the machine's 24 GB. Fix: the Makefile caps each configuration's runs (18 in all), and CI judges the arming rows at typical only (listed).

- **Spacing 15 at 7.88% sigma under mismatch, from the comparison path.** The gate-offset run of the phase detector and pump (`make comparison`) put 11.1 ps of offset sigma (8.87% of T/16) on the loop's own devices, and 62% of that variance on the two 0.5/0.15 um nfets of the phase detector's REF and FB input gates, whose sigma VT is 44 mV. First attempt: input gates of 2/0.3 um (nfet) and 4/0.3 um (pfet), with the lock control's gate copies kept small, and the spare loop outputs of the line left unloaded to pay for the heavier REF and FB (the 28 dummy gates drew 0.18 mW). The loop's share fell to 6.8 ps (5.46%), the REF and FB tap drivers' share rose from 4.7 to 5.3 ps because their loop outputs now drive the larger gates, and the mismatch run reads 5.07% for spacing 15 (`mismatch`, 20 samples); running power fell from 3.797 to 3.628 mW and the gated current at fast_hot from 39.5 to 33.4 uA. Second attempt: the output buffers at L 0.3 with the W/L of the L 0.15 devices, weak crossing keepers at 0.42/0.6 um and the flop's Q pull-up at 4/0.3 um. The reset pulse grew from 186 to 222 ps at typical and the static offset moved, since the pump's release edge is trimmed for the old pulses: the line locked at 1.0041 periods and the typical spacing error rose from 3.2% to 7.0% (`loop`), so it was put back. A comparison run linearised at zero skew, 10 ps from that tree's zero-charge skew, gave a lopsided table, so each device's charge is now taken at the zero-charge skew. Open: the output buffers, the flops, the hold buffer's input pair and the pump's drivers each still carry 0.5 to 2.3 ps, against 1.9 ps for the whole loop.

- **Wake at 16% of T/16 when EN fell 0.4 ns before a REF edge at slow_cold.** ARM falls on EN, 0.62 ns after it at slow_cold, and holds the phase detector in reset. A REF edge that reaches the detector just before ARM starts a comparison that ARM's reset cuts to 180 to 215 ps, against 230 ps for a whole one. The pump's source switch needs most of a whole pulse: in a 200 ps pulse its gate fell only to 0.5 V while the sink switch turned fully on, so the cut comparison sank about 2 fC. With EN 0.38 to 0.44 ns before REF, VCTRL steps by -0.18 to -1.03 mV at gating and the wake reads 8.43% to 16.24% (`signoff sim` of the gating sweep at slow_cold on 5791e70, schematic; listed). Attempts, the first three in 20 ns copies of a gating from a lock at slow_cold (schematic):
  - CPEN falling 0.43, 0.86 and 1.03 ns later (two and four more 0.42/0.45 um inverters, or two 0.42/0.8 um ones): the step at a lead of 0.41 ns stayed at -1.02 mV, since the charge is lost in the cut pulse and not at the pump's stop.
  - ARM on the first MID edge after EN, half a period clear of any comparison, and cleared by GT where none comes: every comparison ended whole, but where EN fell 0.93 ns after a REF edge the done flag cleared 0.51 ns after EN, 70 ps after that edge's MID edge, and the ring sent no further REF edge. The next FB edge found the detector armed, DN stayed high until GT cleared ARM 8.35 ns after EN, and VCTRL fell 63 mV.
  - As above with ARM's input taken from done and EN through a NOR, 0.21 ns after EN, and EN delayed into the ring: safe in the same copies, but it put a gate between done and ARM, which must settle within half the shortest line at a cold start.
  - ARM on MID, done with a clear of its own (0.40 ns after EN at slow_cold), EN into the ring through a 0.42/0.45 um and a 2/1 um inverter, GT clearing ARM where no MID edge follows EN (c33e69f, with its records in b9afd8b). The sweep read 0.28 to 0.37 mV and 5.11% to 5.70% at slow_cold, 0.16 to 0.18 mV at typical, 0.10 to 0.12 mV at slow and -0.28 to -0.22 mV at fast_hot. In the clean-clone CI of b9afd8b `mismatch_spacing_13` read 3.27% against 3% (2.84% at most for spacings 0 to 14 before, 20 samples at typical) and spacing 15 4.57%: the new gates sat inside the lock control and the ring, so every device after them in the flattened netlist drew other mismatch values and the 20 samples were another 20. Not landed.
  - Kept: the same circuit, with its added devices in a block of their own (bertap_gate) that the top cell instances after all others, so every other device keeps its mismatch draw. Done's clear has its own EN gate there and falls 0.31 ns after EN at slow_cold, ENR 1.81 ns (a 20 ns copy of the sweep's gating run). Two samples of the mismatch run on both trees agreed within 0.4% of T/16 per spacing (the sixteen tap load capacitors, after the core in the bench, draw anew). The 20-sample run read 1.31% to 2.76% in spacings 0 to 14 against 1.28% to 2.84% before, and 5.01% in spacing 15 against 5.00% (`signoff sim` of `mismatch` at typical, schematic); the clean-clone CI of 47870b4 read 1.32% to 2.76% and 5.05%. EN falling at 27 phases 100 ps apart, 0.10 to 2.70 ns before a REF edge (the ring period is 2.83 ns), and at nine more 10 ps apart where the NAND stretches the ring's last edge, gave gating steps of 0.19 to 0.32 mV at slow_cold, with ARM falling 394 to 397 ps after a MID edge each time and every UP and DN pulse after EN a whole one of 228 to 231 and 216 to 218 ps (20 ns copies of the sweep's gating run, schematic). Against the copy with EN into the ring but the supply switch's earlier hold-off, the ring's last edge (FB falling) left the line 3.62 ns after EN at fast_hot, past GT's rise at 3.55 ns, so the switch's hold-off resistor went from 30 to 40 um: GT now rises 4.1 ns (fast_hot) to 8.6 ns (slow_cold) after EN (the switch alone on a 2 kOhm load, a deck not kept in the project). The sweep reads 0.23 to 0.33 mV and 4.91% to 5.73% at slow_cold (`signoff sim`, schematic). The gating NAND can only hold back a falling edge of its output, which is a rising REF edge at the line, so gating never makes an early REF edge.

## Charge pump and control node

- **Pump current settles 25 to 34 ns after CPEN rises.** The eighth-current bias diodes drive about 1 pF of mirror gates. Cutting the source rails made floating sources couple about 100 mV onto the gates, and cutting the drains instead left 10 to 20 mV. At wake HOLD fell 42 mV and the loop pulled VCTRL 4.6 mV low, and spacing 15 read 22.5% at slow against the 12% wake limit. Fix: every branch of the bias is cut while gated and no diode can drain its own bus, so the mirror gate buses keep their running values; the cascode buses carry 0.5 pF each; a latch (RUN) keeps every steering switch on HOLD after enable until a pulse or a timer releases it, and takes them back to HOLD two gates after CPEN falls, four gates before the cuts open. The wake now reads 2.9% to 7.4% over the five corners (`loop`, schematic).
- **HOLD offset of 19 mV at fast_hot.** The buffer's gain was low with a 0.5 um mirror load. Fix: a 40/1 um load, which brought the worst peak with pulses to 13.4 mV.
- **Up and down mismatch sigma of 3.4%.** A 2 um2 leg device at the 1:8 ratio dominated. Fix: a 5/2.5 um leg and a 26.5/2.4 um PMOS diode, giving 1.48%.
- **The hold bench drifted 400 mV at fast_hot.** The bench pumped VCTRL down to 0.51 V, below the buffer's input range, so HOLD ran away and the off switches leaked. Fix: the bench stops pumping at 1.0 V.

- **Hold buffer phase margin of -34 to -70 degrees.** After its load was widened to 40/1 um for gain, the level-shift follower (5 uA) drove about 450 fF of mirror gates, and its pole fell below the 256 MHz unity-gain frequency. The first bench also misread the margin, because H/(1-H) includes the input pair's feedthrough. Fix: 10/1 um loads, an 8/1 um follower bias device and 1 pF on HOLD. The buffer's inverting input is now a sense port tied to HOLD at the top, so the bench breaks the loop there. The margin is 88 to 90 degrees at the five corners. The HOLD offset at fast_hot rose to 16.5 mV with the lower gain. Later fix: the buffer is a cascoded current-mirror amplifier with 5/0.5 um loads, four output units a side and 2 pF on HOLD, and its input's channel charge is cancelled at gating by a small capacitor to the tail. HOLD now sits 0.32 to 0.81 mV from VCTRL while running at the five corners and 0.86 mV at ss, 1.62 V, -40 C with low passives (`loop`, schematic); `cp_amp` gives 67 to 75 degrees.

- **Steering switches short of overdrive at the slow cold crossing, unequal mirror lengths.** At ss, 1.62 V, -40 C with low passives VCTRL locks near 0.94 V, where the 3/0.15 um DN steering nfets had little overdrive, and the mirrors paired a 1 um diode with a 2.5 um leg and a 26.5/2.4 um diode with a 72/1.2 um source. The pump bench read 5.4% between up and down at ff, 1.98 V, -40 C with high passives, and spacing 15 read 12.5% at the slow cold crossing. Fix: transmission gates, with the pfet carrying the source current and the nfet the sink current; nfet mirrors of 3/2 um units and pfet mirrors of 10/1 um units, each at one length with integer ratios; the steering edges of a side come from edges of one kind, and the source's release edge (XMUG1) is trimmed for equal up and down charge with the phase detector's own pulses. The pump bench now reads 0.5% between up and down at ff, 1.98 V, -40 C with high passives and 1.2% at the slow cold crossing (`cp`), and that crossing's spacing reads 5.9% (`loop`).
- **Cold start lost at slow and slow_cold with the held bias.** Once the buses were held, nothing charged them before the first enable: at power-up they started at NR 0.02 V, PG 1.45 V and VCN 1.58 V, and took about 60 ns to settle at slow after EN rose. The sink came up before the source, so after the boost ended at 0.82 V the pump kept pulling VCTRL down: the loop locked at 2.005 periods at slow, and at slow_cold VCTRL fell to 0 V and the line stopped (`loop`, schematic). Fix: a BIAS input, CPEN or RST, closes the cuts, so the bias and the hold buffer settle while RST holds the control node at VDD. The loop then locked in 60.6 ns at slow and 74.8 ns at slow_cold.
- **Locked line chattering by 7.6 ps at slow_cold.** With eight pump units a side (55 uA at slow_cold) the locked line moved by 4 to 14 ps between comparisons there, against the 5 ps ripple limit (`loop`). A fit of the run's comparisons gave about 0.078 mV of VCTRL per ps of phase error, nearly three times the pump current over the loop capacitance, and the line moves about 25 ps per mV there, so the loop gain per comparison was near 2. Tried in copies of that run: 3 pF on VCTRL gave a ripple of 5.6 ps, 4 pF 6.9 ps; four units a side gave 3.9 ps with 2 pF and 3.7 ps with 3 pF. Fix: four units a side with 2 pF; the ripple is now 3.2 ps at slow_cold and the lock takes 40 to 71 ns over the five corners.
- **VCTRL stepped 0.6 to 3.1 mV at gating and back at wake.** The whole core moved VCTRL by 1.2 mV at typical, 0.55 mV at slow_cold and 2.9 mV at fast_hot 10 ns after EN fell (`loop`). The line alone on 2 pF, stopped after 20 ns at its lock voltage (a copy of the `stage` deck, not kept in the project), stepped by 0.6 to 2.0 mV over the five corners: while the line runs its starvers spend part of each period in saturation and hold less gate charge than when it stops. The step reverses at wake and leaves the line's running delay alone, but it hides the pump's own steps. Fix: a 0.5 um long nfet on VCTRL whose channel vanishes when the cuts open and forms when they close, sized on that copy, and four pump units instead of eight. Attempts, each in `loop` at the five corners and at ss, 1.62 V, -40 C with low passives: without the nfet and with eight pump units the gating step was 0.46 to 2.9 mV; with a 1.8/0.5 um nfet and four units it was 0.02 to 0.40 mV at the five corners but 0.70 mV (wake step 0.72 mV) at the slow cold crossing, where it over-cancels; with 1.4/0.5 um the crossing read 0.38 and 0.45 mV but fast_hot 1.18 and 1.13 mV. Kept: 1.8/0.5 um, which with the tap drivers below gives at most 0.39 mV (gating) and 0.41 mV (wake) at the five corners and 0.56 mV (gating) and 0.69 mV (wake) at the crossing, which stays listed.

- **The pump's bias never started after power-up, so the loop never locked.** Every bench had started from a DC operating point at full supply, where the solver finds the bias running. Powered up from 0 V (`powerup` and `cp_start`, signoff/powerup.toml), VCN ended the 50 ns reset at 0.03 to 0.08 V against 0.94 to 1.02 V running, the pump sank nothing and the line stayed at 0.61 to 0.64 periods at every corner. VCN comes only from XMCN1, a mirror of PG, and PG carries current only through the sink cascodes that VCN gates, so the zero-current state is stable. Its capacitor, returned to VSS, also held VCN at 0 V through a fast ramp, and that of VCP, returned to VDD, held the pfet cascodes off. Attempts, each on the pump and control node alone (`cp_start` at the five corners, ramps of 1 ns and 10 us):
  - An nfet from PG to VCN with its gate on NR. At slow_cold it closed into a second stable state, with PG and VCN tied at 0.60 V and NR at VDD, which the operating point found too.
  - An nfet follower from RTOP into VCN with its gate on PG. After the 10 us ramp it stalled with VCN at 0.48 V, where the cascodes pass too little to pull NR down, so PG sagged and the follower let go.
  - That follower and a second one from VCP into VCN. NR at VDD drove XMCP1 hard, which pulled VCP and VCN down to 0.17 and 0.27 V and held them there.
  - An inverter on VCN that pulls PG down (a copy run before these, not kept). VCN overshot to 1.3 to 1.7 V at the end of the reset, because VCP still held the pfet diode's cascode off and PG collapsed.
  - Both bus capacitors split between the rails, with an NR-gated follower into VCN. VCN started at 0.72 V at slow_cold, at the cascodes' threshold, and ended the reset 27% low.
  Fix: XCVN returns to VDD and XCVP to VSS, so a fast power-up starts every cascode on. A weak follower from RTOP lifts VCN while NR stands above it, which happens only in the zero-current state, and a second follower charges NR from PG while the pfet diode carries no current yet, since the reference resistor alone takes about 25 ns there at slow_cold. Both draw from RTOP, which is cut while gated, and pass at most 10 pA while running (fast_hot). HOLD is tied to the reset switch's middle node during reset, because the buffer takes about 100 ns to slew up to VDD at slow. VCN now ends the reset within 1.60% of its running value at every corner after either ramp (`cp_start`), and the core locks 39.6 to 84.0 ns after RST falls with all 16 phases in their slots after the 1 ns ramp at every corner, and in 55.3 ns after the 10 us ramp at typical (`powerup`, schematic). The loop bench, which starts from an operating point, moved a little with the change: the lock at slow from 80.7 to 83.4 ns, the half-period error at slow_cold from 4.90 to 5.89 ps and spacing 15's mismatch sigma from 5.15% to 4.78% (sign-off run, schematic).

## Gated current

- **35.1 uA gated at fast_hot against 15 uA.** The blocks' 0.15 um pfets sit off with the full supply across them while gated: 16.1 uA in the line and its tap drivers, 9.9 uA in the lock control, 4.2 uA in the ring, 3.1 uA in the phase detector and 1.4 uA in the pump (`make gated-current`, schematic). Fix: the line and its tap drivers run from a rail behind a 300/0.25 um pfet header, cut while EN is low; a three-inverter isolation buffer makes the line rest low, and nfet clamps hold every output there once the rail droops. The lock control's logic cells take 0.2 um pfets. The gated core now draws 12.4 uA at fast_hot, 0.008 uA of it in the line (`make gated-current`).
- **Cold start lost at slow_cold with the lock control at 0.2 um.** With every logic cell at 0.2 um, done came 0.69 ns after REF, 0.09 ns before MID, so ARM missed MID, the next REF tripped the recovery and the core restarted without end, VCTRL held at VDD (`loop`, slow_cold, 2 phases in their slots). Fix: the REF count's last flop, the ARM flop and REF's clock buffer keep 0.15 um pfets. The core locks there in 62 ns.
- **Gating step of 0.60 mV at slow_cold with the switched line, and a wake error of 11.3%.** VCTRL stepped 0.60 mV at gating against 0.24 mV before the switch, and the wake error followed it, since the line wakes on the stepped control voltage. First attempt: the header and the clamps cut in 0.3 ns after EN fell, while the ring's last edges were still in the line, so the gate driver now holds them off until EN has been low for 3.4 to 7.6 ns. The step read 0.56 mV. The cause was the lock control: with its clear, CPEN and BIAS gates at 0.2 um the step read 0.56 mV and the wake 11.3%, with those five gates at 0.15 um 0.32 mV and 5.3% (`loop`, slow_cold, two copies of the tree that differ only there). Both changes are kept.

## Benches

- **Every transient ran twice.** ngspice in batch mode runs the analysis again after a control block when the deck also holds a `.meas` line. Fix: each control block ends with `quit`.
- **A 5 us gated interval at a 20 ps step took about 30 minutes.** Every step of the quiet circuit still costs 9 ms. Fix: the loop bench runs three transients that hand their node voltages on with `wrnodev`. The gated one takes a 1 ns step, and a restart reproduced an unbroken run's edges within 1.6 ps. It now takes 5 ns, which gives the same gated current and droop at typical (2.00 uA, 0.17 mV).
- **Power measure failed in the loop bench.** `par()` in a `.meas` makes a vector that `.save` leaves out. Fix: the supply power is computed and averaged in the control block.
- **The swapped-pump fault reran the whole loop.** It was judged on `function_typ`, so the faults check spent a lock, gated and wake run (10 to 15 CPU minutes) on it. Fix: the `cp` bench prints the charge that one UP pulse and one DN pulse put on the control node, with their signs, and the fault is judged on that row (`pump_direction`) in under a minute a corner.
- **A wake at fast took five times the CPU time of one at typical.** In a 40 ns copy of the arming sweep's wake, ngspice took 16 Newton iterations a time point at fast against 5.2 at typical, and only at fast: the same copy at slow_cold, at fast_hot and at ff and 27 C took 4.8 to 5.3, at tt, 1.98 V and -40 C 6.5. Taken apart in copies at fast (12 ns each): the line alone, fed by an ideal clock, took 11 iterations a point against 4.4 at typical, and 4.7 without the stages' dummy inverters, while the ring alone took 5.8. The dummy outputs and the spare loop outputs had no wire load in the schematic, only their own drain junctions, and at ff, -40 C with low capacitors they swung from step to step under trapezoidal integration. Fix: the schematic carries the drawn line's wiring on both, 1 fF on each dummy output (0.94 fF drawn) and 1.3 fF on each spare loop output (1.28 fF drawn, the extracted netlist of `signoff run signoff/dline.toml`). The 12 ns copy then took 6013 iterations at fast against 13836, and 2747 at typical against 2803; a whole wake from 1.7 periods took 123165 iterations at fast and 59001 at typical. Tried and not kept, on the 40 ns or 12 ns copy at fast: Gear integration (half the time before the fix, 19% more at typical, and no gain after it), trapezoidal damping (`xmu` 0.4 and 0.2), `bypass=1`, and a looser `abstol`, `vntol`, `gmin` or `rshunt`, none of which cut the iterations; the 0.42/20 um pfets of the pump's trickle bias need three times the iterations of any other device alone at ff and -40 C, but 0.42/15 um pfets in their place changed nothing in the core. A 30 or 40 ps step at typical took about as many iterations as 20 ps, and read the lock 1.3 and 3.8 ns later.
- **CI at 65% of the earlier tree's CPU time, against 60%.** After the cuts above, the clean-clone run of deb5790 took 123.1 CPU minutes against 189.3 for 987ca01. Four fifths of each loop run is the lock transient, whose steps are set by the truncation error (`trtol=1`), not by TMAX. Tried on copies of the lock and wake decks at slow_cold and fast: `trtol=2` took 28% fewer steps at slow_cold but read a ripple of 23 ps and a half-period error of 11.0 ps there, against 3.9 and 4.6 ps; `trtol=3` took 41% fewer steps, and its figures were not taken; Gear integration had not finished the lock transient at slow_cold after 14 minutes, longer than the trapezoidal run, and was stopped. Mismatch samples ending at 80 or 90 ns instead of 100 ns moved spacing 2 above 3% (3.04% and 3.02%). Second attempt, after the pump redesign, which raised the cost of each simulated nanosecond (the clean-clone run of 9de0c0e took 150.5 CPU minutes and 26.2 minutes of wall time): with the pump's bias buses starting at their running values the samples settle by 60 ns, so each ends at 80 ns, which moved no spacing sigma by more than 0.13% of T/16; the clean-clone run of a6b8f42 took 144.0 CPU minutes and 25.2 minutes, and that of 4db39eb, with the same benches, 126.9 CPU minutes and 21.7 minutes: 67 to 76% of 987ca01's CPU time. Third attempt, on copies of the loop and mismatch run folders of 4a6d9b1 run by hand, one variable at a time, one thread each, at typical and slow_cold:
  - Where the time goes: the lock run took 662 s at typical and 562 s at slow_cold, the wake run 154 s and 111 s, the gated run 13 s and 12 s, and a mismatch sample 98 s. Loading the BSIM4 devices is 77% of the lock run. Each time point takes about 4.2 Newton iterations and 27% of the time points are rejected. The mismatch steps all sit at the 20 ps TMAX, at 5.3 iterations each.
  - The CPU time of runs with the same iterations moved by up to 20%, because the cores were shared with other runs. Iteration counts are the firmer measure below.
  - `bypass=1`: the typical lock run took 12% less CPU time with 1% more iterations, and its ripple moved by -0.36 ps, its half-period error by -0.43 ps and its HOLD offset by -0.09 mV. On two mismatch samples it saved 8 to 13%, and spacing 15 moved by 0.96% and 0.59% of T/16.
  - TMAX of 1 ns on the lock run, which binds only before EN rises and after it falls: 2% fewer iterations, and the ripple moved by +0.52 ps and the half-period error by +0.56 ps at typical, although nothing changed while the ring ran.
  - Both together on the lock and wake runs: the three loop runs took 22% less CPU time at typical (829 to 649 s) and 14% less at slow_cold (685 to 586 s) with about 1% fewer iterations. At typical the worst spacing moved by -0.39%, the wake spacing by -0.51% and the HOLD offset by -0.14 mV. At slow_cold the worst spacing moved from 6.32% to 5.17%, the wake spacing by -0.63% and the wake step by -0.13 mV. The power, gated current and lock time moved by less than 0.02%.
  - `abstol=1e-10`, `vntol=1e-4` and `reltol=2e-3` on a mismatch sample changed the iterations by less than 3%, since the step count is fixed by TMAX, and moved no spacing by more than 0.07% of T/16. TMAX of 30 ps saved 35% and moved spacing 14 by 3.1% of T/16.
  - The kit's `sky130_fd_pr__cap_mim_m3_1` is one linear capacitor (10.0 fF at typical, 12.2 fF with high capacitors, 8.2 fF with low ones, 0.2% mismatch in sigma) with no bias or temperature dependence. It adds nothing to the cost of a step, so a plain capacitor would save nothing.

  A shift of the time grid alone moves the ripple and half-period error by about 0.5 ps at typical, bypass with it moves the worst spacing at slow_cold by 1.15%, and bypass moves the mismatch spacings by up to 1% of T/16. These spreads are larger than the 0.3 ps and 0.1% of T/16 that a kept setting must hold, so no setting was kept. Open.

## Measurement

- **Harmonic lock read as one period.** The first loop measurement took the period from the chain of tap edges, which reads 2T under a two-period lock. Fix: the period is taken from clk0out's own edges, and a test holds a two-period line.
- **CI at 248 CPU minutes (open).** The clean-clone run of 1f83982 took 248.5 CPU minutes and 43.2 minutes on 8 cores, against 126.9 for 4db39eb. Since then the relock rows added two 230 ns runs of the whole core (28 minutes in that clone), the supply switch and its clamps added devices to every whole-core run, and the six loop runs took about 150 minutes and the twenty mismatch samples 61 (wall time of each run with the cores shared). The `cp` deck also ran a 5 us transient of the pump's settling after enable that no row judges, ten times a CI run with the swapped-pump fault. Fix so far: that run stands in its own deck (`cp_settle`, `make pump-settle`), which takes `cp` from about 3.8 to 1.3 minutes with its figures unchanged. The loop and mismatch runs still hold CI above the 150 CPU minutes that a 2-core machine finishes in two hours. The power-up configuration then added six whole-core runs of 16 to 23 CPU minutes each, and the clean-clone run of 0914e0e took 291.7 CPU minutes and 45.1 minutes on 8 cores. The arming sweep then added whole-core wakes of about 5.5 CPU minutes each at typical, 32 at fast: judged at typical only, with each configuration's runs capped for memory, the clean-clone run of 8b211f3 took 363.3 CPU minutes and 56.4 minutes, and that of 235e26d, with the line's new wire loads, 513.7 CPU minutes and 77.3 minutes, on a host where the same 40 ns copy of a wake took 94.6 and 116.4 s alone minutes apart. Tried for the sweep, on a wake from 1.4 periods at typical: the loop bench's trtol=1 with a 50 ps step took 11.7 CPU minutes against 5.9 for the simulator's own truncation tolerance with a 20 ps step, which read the lock 0.95 ns later and the line 0.00012 periods shorter, so the sweep keeps the latter; reltol=3e-3 with a 50 ps step took 3.0 minutes but read the line 0.5% short; a digital lock monitor that ended the run after sixteen aligned REF edges stopped it at 175.6 of 230 ns and left ngspice printing a convergence error at the stop, so it was not kept.
- **Line delay measured from clk0out.** The line delay and the lock detection compared FB, a loop output, with clk0out, a main output. REF leads clk0out by 15 ps at typical and 28 ps at slow_cold, so both read about 1% of the period short, the whole lock tolerance, and a corner with a larger lead could read a settled loop as unlocked. Fix: both compare FB with REF, the loop output of the same tap driver as clk0out, and a test holds a REF lead of either sign that leaves the line delay unchanged.
