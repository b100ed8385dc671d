* ============================================================================
* trim.sp : output offset before and after the trim search
* ============================================================================
.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* The channel's operating point with the amplifier enabled does not converge
* from scratch, and a transient paused to alter a source fails to resume, so
* the search runs in one transient. Bench sample-and-hold elements stand for
* the sequencer's flip-flops: each reads CMP in the 50 ns before its clock
* edge, and the bit pins and CMPCLK move along 5 ns ramps from that edge.
*   ENA at 6 us, DRIVE at 16 us
*   state 0          code 32, unmuted, raw offset read over 35.5 to 36 us
*   t0 = 36 us       MUTE rises, trial of bit 5 (code 32)
*   each bit         trial set at ts, CMPCLK high from ts + 2 us to ts + 2.5 us,
*                    CMP read at ts + 2.5 us, where the bit is cleared on
*                    CMP = 1 and the next trial starts (2.5 us a bit)
*   t0 + 15 us       bit 0 decided, MUTE falls
*   state 7          selected code, unmuted, 3 us
*   states 8 to 10   codes 16, 48 and 32, unmuted, 3 us each
* Each unmuted state is read as the mean of OUT over its last 0.5 us.

* The sequencer waits 72 cycles for DRIVE and takes 8 cycles a bit. The
* bench is shorter because the loop settles a trial step within 1 us, and
* t0 waits for the DAC reference, whose gate nodes slew for about 27 us
* after ENA at ss_cold. At ss_cold 7 of 30 samples read 0.065 to 0.085 mV
* apart at the end, with t0 at 36 us and at 50 us alike, so the drift does
* not come from the start-up; those samples give no figure. Most of a run's time points fall on the edges, not
* on the settled stretches. The raw offset taken again at the end must
* repeat within 0.05 mV, which shows that the amplifier and the DAC
* reference had settled.

* ngspice stops with "timestep too small" in about one sample of four, at
* IN about 2 us after ENA (stage 1's fold sinks come on), near DRIVE or at
* the first MUTE edge. meas/bench_trim.py runs a stopped transient again
* with KLU, with KLU and rshunt, and last with 100 fF on every node, which
* no other deck adds; the attempt that gave the figures is printed.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tramp  = 5u
.param tena   = 6u
.param tdrive = 16u
.param t0     = 36u
.param tbit   = 2.5u
.param tclk   = 2u
.param tedge  = 5n
.param tread  = 50n
.param settle = 3u
.param ts1 = {t0 + tbit}      ts2 = {t0 + 2 * tbit}  ts3 = {t0 + 3 * tbit}
.param ts4 = {t0 + 4 * tbit}  ts5 = {t0 + 5 * tbit}  ts6 = {t0 + 6 * tbit}
.param t7  = {ts6 + settle}   t8  = {t7 + settle}
.param t9  = {t8 + settle}    t10 = {t9 + settle}
.func edge(x) {min(1, max(0, x / 5n))}

.csparam vdig   = {vdig}
.csparam t0     = {t0}
.csparam t7     = {t7}
.csparam settle = {settle}
.csparam finish = {t10}

* ----------------------------------------------------------------------------
* Supplies ramp over 5 us, input at AGND through 50 ohm, 32 ohm load
* ----------------------------------------------------------------------------
vph   vph  0    pwl(0 0 {tramp} {vdd})
vnh   vnh  0    pwl(0 0 {tramp} {-vdd})
vpl   vpl  0    pwl(0 0 {tramp} {vlv})
vnl   vnl  0    pwl(0 0 {tramp} {-vlv})
vdig  dvdd vnh  pwl(0 0 {tramp} {vdig})
vin   ins  0    0
rin   ins  in   50
rload out  0    32

* ----------------------------------------------------------------------------
* Decision flip-flops, 1 keeps the trial bit and 0 clears it (CMP = 1)
* ----------------------------------------------------------------------------
.func keep(x) {0.5 * (1 - tanh(x / 20m))}

bh5   0 h5  i = 2e-4 * ((time > {ts1 - tread}) && (time < {ts1}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h5))
bh4   0 h4  i = 2e-4 * ((time > {ts2 - tread}) && (time < {ts2}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h4))
bh3   0 h3  i = 2e-4 * ((time > {ts3 - tread}) && (time < {ts3}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h3))
bh2   0 h2  i = 2e-4 * ((time > {ts4 - tread}) && (time < {ts4}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h2))
bh1   0 h1  i = 2e-4 * ((time > {ts5 - tread}) && (time < {ts5}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h1))
bh0   0 h0  i = 2e-4 * ((time > {ts6 - tread}) && (time < {ts6}) ? 1 : 0)
+                * (keep(v(cmp, vnh) - {vdig / 2}) - v(h0))
ch5   h5  0  1p
ch4   h4  0  1p
ch3   h3  0  1p
ch2   h2  0  1p
ch1   h1  0  1p
ch0   h0  0  1p
rh5   h5  0  1e12
rh4   h4  0  1e12
rh3   h3  0  1e12
rh2   h2  0  1e12
rh1   h1  0  1e12
rh0   h0  0  1e12

* ----------------------------------------------------------------------------
* Digital pins on the sequencer rail
* ----------------------------------------------------------------------------
* trial from its edge on, then the decision, then codes 16, 48 and 32
bd5   pd5   vnh  v = {vdig} * ((1 - edge(time - {ts1}) * (v(h5) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7})) + edge(time - {t8}))
bd4   pd4   vnh  v = {vdig} * ((edge(time - {ts1}) - edge(time - {ts2}) * (v(h4) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7})) + edge(time - {t7}) - edge(time - {t9}))
bd3   pd3   vnh  v = {vdig} * (edge(time - {ts2}) - edge(time - {ts3}) * (v(h3) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7}))
bd2   pd2   vnh  v = {vdig} * (edge(time - {ts3}) - edge(time - {ts4}) * (v(h2) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7}))
bd1   pd1   vnh  v = {vdig} * (edge(time - {ts4}) - edge(time - {ts5}) * (v(h1) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7}))
bd0   pd0   vnh  v = {vdig} * (edge(time - {ts5}) - edge(time - {ts6}) * (v(h0) > 0.5 ? 0 : 1))
+                 * (1 - edge(time - {t7}))
vmute pmute vnh  pwl(0 0 {t0} 0 {t0 + tedge} {vdig} {ts6} {vdig} {ts6 + tedge} 0)
vena  pena  vnh  pwl(0 0 {tena} 0 {tena + tedge} {vdig})
vdrv  pdrv  vnh  pwl(0 0 {tdrive} 0 {tdrive + tedge} {vdig})

* comparator clock, one cycle high at the end of each bit, through 100 ohm
vclk  pclks vnh  pwl(0 0
+ {t0 + tclk}  0 {t0 + tclk + tedge}  {vdig} {ts1} {vdig} {ts1 + tedge} 0
+ {ts1 + tclk} 0 {ts1 + tclk + tedge} {vdig} {ts2} {vdig} {ts2 + tedge} 0
+ {ts2 + tclk} 0 {ts2 + tclk + tedge} {vdig} {ts3} {vdig} {ts3 + tedge} 0
+ {ts3 + tclk} 0 {ts3 + tclk + tedge} {vdig} {ts4} {vdig} {ts4 + tedge} 0
+ {ts4 + tclk} 0 {ts4 + tclk + tedge} {vdig} {ts5} {vdig} {ts5 + tedge} 0
+ {ts5 + tclk} 0 {ts5 + tclk + tedge} {vdig} {ts6} {vdig} {ts6 + tedge} 0)
rclk  pclks pclk 100

* time points at the start of every read and at the corners of the bit
* ramps, which the transient would otherwise step over
vmark mark 0 pwl(0 0
+ {ts1 - tread} 0 {ts1 + tedge} 1 {ts2 - tread} 0 {ts2 + tedge} 1
+ {ts3 - tread} 0 {ts3 + tedge} 1 {ts4 - tread} 0 {ts4 + tedge} 1
+ {ts5 - tread} 0 {ts5 + tedge} 1 {ts6 - tread} 0 {ts6 + tedge} 1
+ {t7} 0 {t7 + tedge} 1 {t8} 0 {t8 + tedge} 1 {t9} 0 {t9 + tedge} 1)
rmark mark 0 1k

* ----------------------------------------------------------------------------
* Channel, CMP into the sequencer's input flip-flop
* ----------------------------------------------------------------------------
xchan in out 0 vph vnh vpl vnl dvdd pd5 pd4 pd3 pd2 pd1 pd0 pmute pena pdrv pclk cmp
+     channel
ccmp  cmp vnh 5f

.control
set num_threads=1
tran 0.2u $&finish 0 0.5u uic

* ----------------------------------------------------------------------------
* OUT at the end of each unmuted state
* ----------------------------------------------------------------------------
let ends_0 = t0
foreach state 7 8 9 10
  let ends_$state = t7 + ($state - 7) * settle
end
foreach state 0 7 8 9 10
  let window = (time gt ends_$state - 0.5u) and (time le ends_$state)
  let out_$state = mean(v(out) * window) / mean(window)
end

* ----------------------------------------------------------------------------
* Code from the held decisions
* ----------------------------------------------------------------------------
* A held value away from both levels is a decision that CMP did not settle.
let last    = length(time) - 1
let code    = 0
let unsure  = 0
foreach k 5 4 3 2 1 0
  let held = v(h$k)
  if held[$&last] gt 0.5
    let code = code + 2^$k
  end
  if abs(held[$&last] - 0.5) lt 0.4
    let unsure = unsure + 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let reached       = time[$&last]
let offset_raw_mv = out_0 * 1e3
let offset_mv     = out_7 * 1e3
let lsb_mv        = (out_9 - out_8) / 32 * 1e3
let repeat_mv     = (out_10 - out_0) * 1e3

* a transient that stopped early leaves states unread
if reached lt finish - 1n
  echo "transient ended at $&reached s"
else
  if unsure gt 0
    echo "CMP not settled at $&unsure of the six reads"
  else
    if abs(repeat_mv) gt 0.05
      echo "raw offset did not repeat: $&offset_raw_mv mV, then $&repeat_mv mV apart"
    else
      echo "offset_raw_mv = $&offset_raw_mv"
      echo "offset_mv = $&offset_mv"
      echo "code = $&code"
      echo "lsb_mv = $&lsb_mv"
    end
  end
end
.endc
.end
