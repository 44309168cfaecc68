bertap_dline delay against VCTRL
.include ../circuits/bertap_dline.spice

.param vc=900 full=0 period=2n width=900p $ vc in mV, full=1 ties VCTRL to VDD
* The default trtol lets every step run at TMAX, which reads the line about
* 25 ps long and splits stage rise from fall by up to 3 ps.
.options trtol=1

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench bench 0 {vdd}

* CONTROL VOLTAGE
Vctrl ctrl 0 {vc/1000 + full*(vdd - vc/1000)}
Rctrl ctrl vctrl 1k

* CLOCK DRIVER
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p {width} {period})
XMD1 clkb clk bench bench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first driver inverter
XMD2 clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first driver inverter
XMD3 in clkb bench bench sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong enough for a sharp IN edge
XMD4 in clkb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong enough for a sharp IN edge

Xline in vctrl clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk9 clk10 clk11 clk12 clk13 clk14 clk15
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 ref mid fb vdd 0 bertap_dline

* SAMPLERS
XC0 clk0 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC1 clk1 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC2 clk2 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC3 clk3 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC4 clk4 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC5 clk5 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC6 clk6 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC7 clk7 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC8 clk8 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC9 clk9 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC10 clk10 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC11 clk11 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC12 clk12 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC13 clk13 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC14 clk14 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler
XC15 clk15 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF sampler

* TEST FLIP-FLOP PINS
Ctst0 tst0 0 1.68f $ dfxtp_1 D pin
Ctst1 tst1 0 1.68f $ dfxtp_1 D pin
Ctst2 tst2 0 1.68f $ dfxtp_1 D pin
Ctst3 tst3 0 1.68f $ dfxtp_1 D pin
Ctst4 tst4 0 1.68f $ dfxtp_1 D pin
Ctst5 tst5 0 1.68f $ dfxtp_1 D pin
Ctst6 tst6 0 1.68f $ dfxtp_1 D pin
Ctst7 tst7 0 1.68f $ dfxtp_1 D pin
Ctst8 tst8 0 1.68f $ dfxtp_1 D pin
Ctst9 tst9 0 1.68f $ dfxtp_1 D pin
Ctst10 tst10 0 1.68f $ dfxtp_1 D pin
Ctst11 tst11 0 1.68f $ dfxtp_1 D pin
Ctst12 tst12 0 1.68f $ dfxtp_1 D pin
Ctst13 tst13 0 1.68f $ dfxtp_1 D pin
Ctst14 tst14 0 1.68f $ dfxtp_1 D pin
Ctst15 tst15 0 1.68f $ dfxtp_1 D pin

* LOOP INPUT GATES
XMR1 refa ref bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMR2 refa ref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
XMR3 refb ref bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMR4 refb ref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
XMM1 mida mid bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMM2 mida mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
XMM3 midb mid bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMM4 midb mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
XMF1 fba fb bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMF2 fba fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate
XMF3 fbb fb bench bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard input gate
XMF4 fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ standard input gate

.control
set num_threads=1
set best = 1
set power = -1
set duty = -1

* VCTRL SWEEP
* A point runs at 500 MHz and reads the fourth edges, which pairs REF and FB
* edges by count. If the first FB edge comes more than three periods after
* REF, the point runs again with one isolated pulse in a 300 ns window. A
* measure is only asked for once the waveform shows that its edge exists, and
* its own printout goes to /dev/null so that only the table is read.
foreach point 450 600 700 800 900 1000 1100 1200 1400 1600 vdd
  strcmp other $point vdd
  if $other eq 0
    alterparam full=1
    set tag = vdd
  else
    alterparam full=0
    alterparam vc=$point
    set tag = v$point
  end

  alterparam period=2n
  alterparam width=900p
  reset
  save v(in) v(ref) v(fb) v(clk0) v(clk3) v(clk4) i(vdd)
  tran 1p 16n 0 20p
  let half = 0.5*vecmax(v(in))
  let steady = 0
  if vecmax(v(fb)) gt half
    meas tran first trig v(ref) val=$&half rise=1 targ v(fb) val=$&half rise=1 > /dev/null
    let steady = first lt 6e-9
  end

  if steady
    meas tran line trig v(ref) val=$&half rise=4 targ v(fb) val=$&half rise=4 > /dev/null
    meas tran rise trig v(clk3) val=$&half rise=4 targ v(clk4) val=$&half rise=4 > /dev/null
    meas tran fall trig v(clk3) val=$&half fall=4 targ v(clk4) val=$&half fall=4 > /dev/null
    meas tran high trig v(clk0) val=$&half rise=4 targ v(clk0) val=$&half fall=4 > /dev/null
    meas tran current avg i(vdd) from=10n to=14n > /dev/null
    let bound = 0
    let miss = abs(line - 2e-9)
    if miss lt $best
      let power = -current*2*half*1e3
      let duty = high/2e-9*100
      set best = $&miss
      set power = $&power
      set duty = $&duty
    end
  else
    alterparam period=1u
    alterparam width=100n
    reset
    save v(in) v(ref) v(fb) v(clk3) v(clk4)
    tran 1p 300n 0 50p
    let half = 0.5*vecmax(v(in))
    let last = length(v(clk4)) - 1
    meas tran start when v(in)=$&half rise=1 > /dev/null
    let bound = 1
    if vecmax(v(fb)) gt half
      meas tran line trig v(ref) val=$&half rise=1 targ v(fb) val=$&half rise=1 > /dev/null
      let bound = 0
    else
      if vecmax(v(ref)) gt half
        meas tran first when v(ref)=$&half rise=1 > /dev/null
        let line = 300e-9 - first
      else
        let line = 16*(300e-9 - start)
      end
    end
    let rise = line/16
    let fall = line/16
    if vecmax(v(clk4)) gt half
      meas tran rise trig v(clk3) val=$&half rise=1 targ v(clk4) val=$&half rise=1 > /dev/null
      if v(clk4)[last] lt half
        meas tran fall trig v(clk3) val=$&half fall=1 targ v(clk4) val=$&half fall=1 > /dev/null
      else
        let bound = 1
      end
    else
      let bound = 1
    end
  end

  let line_ps = line*1e12
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  echo "line_ps_$tag = $&line_ps"
  echo "stage_rise_ps_$tag = $&rise_ps"
  echo "stage_fall_ps_$tag = $&fall_ps"
  if bound
    echo "note: $tag is beyond the 300 ns window, some figures above are lower bounds"
  end
end

* AT THE POINT NEAREST 2 NS
echo "power_mw = $power"
echo "duty_pct = $duty"
.endc

.end
