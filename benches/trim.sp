* ============================================================================
* trim.sp : output offset before and after the trim search
* ============================================================================
.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* The enabled channel has no operating point that converges from scratch,
* and a transient paused to alter a source fails to resume, so the whole
* search runs in one transient from the supply ramp on. Sample-and-hold
* elements stand in for the sequencer's decision flip-flops.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* t0 waits for the DAC reference, whose gate nodes slew for about 27 us
* after ENA at ss_cold. After a 16 LSB step OUT settles with a slow,
* underdamped tail that the class-AB control nodes share (40 uV left 2.4 us
* after the step at ss_cold), so the repeat read at the end gets 6 us.
.param tramp   = 5u
.param tena    = 6u
.param tdrive  = 16u
.param t0      = 36u
.param tbit    = 2.5u
.param tclk    = 2u
.param tedge   = 5n
.param tread   = 50n
.param settle  = 3u
.param trepeat = 6u
.param window  = 0.5u
.param ts1 = {t0 + tbit}      ts2 = {t0 + 2 * tbit}  ts3 = {t0 + 3 * tbit}
.param ts4 = {t0 + 4 * tbit}  ts5 = {t0 + 5 * tbit}  ts6 = {t0 + 6 * tbit}
.param t7  = {ts6 + settle}   t8  = {t7 + settle}
.param t9  = {t8 + settle}    t10 = {t9 + trepeat}
.func edge(x) {min(1, max(0, x / 5n))}

.csparam t0     = {t0}
.csparam t7     = {t7}
.csparam t8     = {t8}
.csparam t9     = {t9}
.csparam window = {window}
.csparam finish = {t10}
.csparam maxstep = {maxstep}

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

* five time points in each read window, which ends 10 ns ahead of an edge
.param rw = {window / 5}
.param r0 = {t0 - 10n}  r7 = {t7 - 10n}  r8  = {t8 - 10n}
.param r9 = {t9 - 10n}  r10 = {t10 - 10n}
vread read 0 pwl(0 0
+ {r0 - 5 * rw} 1 {r0 - 4 * rw} 0 {r0 - 3 * rw} 1 {r0 - 2 * rw} 0 {r0 - 1 * rw} 1 {r0} 0
+ {r7 - 5 * rw} 1 {r7 - 4 * rw} 0 {r7 - 3 * rw} 1 {r7 - 2 * rw} 0 {r7 - 1 * rw} 1 {r7} 0
+ {r8 - 5 * rw} 1 {r8 - 4 * rw} 0 {r8 - 3 * rw} 1 {r8 - 2 * rw} 0 {r8 - 1 * rw} 1 {r8} 0
+ {r9 - 5 * rw} 1 {r9 - 4 * rw} 0 {r9 - 3 * rw} 1 {r9 - 2 * rw} 0 {r9 - 1 * rw} 1 {r9} 0
+ {r10 - 5 * rw} 1 {r10 - 4 * rw} 0 {r10 - 3 * rw} 1 {r10 - 2 * rw} 0 {r10 - 1 * rw} 1 {r10} 0)
rread read 0 1k

* ----------------------------------------------------------------------------
* Channel, CMP into the sequencer's input flip-flop
* ----------------------------------------------------------------------------
xchan in out 0 vph vnh vpl vnl dvdd pd5 pd4 pd3 pd2 pd1 pd0 pmute pena pdrv pclk cmp
+     channel
ccmp  cmp vnh 5f

.control
set num_threads=1
save v(out) v(h5) v(h4) v(h3) v(h2) v(h1) v(h0)
tran 0.2u $&finish 0 $&maxstep uic

* ----------------------------------------------------------------------------
* Stop check
* ----------------------------------------------------------------------------
let last    = length(time) - 1
let reached = time[$&last]
if reached lt finish - 1n
  echo "transient ended at $&reached s"
  quit
end

* ----------------------------------------------------------------------------
* OUT at the end of each unmuted state
* ----------------------------------------------------------------------------
* time-weighted means, over the time points that vread places
let ends_0  = t0
let ends_7  = t7
let ends_8  = t8
let ends_9  = t9
let ends_10 = finish
foreach state 0 7 8 9 10
  let to   = ends_$state - 10n
  let from = to - window
  meas tran out_$state avg v(out) from=$&from to=$&to
end

* ----------------------------------------------------------------------------
* Code from the held decisions
* ----------------------------------------------------------------------------
* A held value away from both levels is a decision that CMP did not settle.
let code   = 0
let unsure = 0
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
let offset_raw_mv = out_0 * 1e3
let offset_mv     = out_7 * 1e3
let lsb_mv        = (out_9 - out_8) / 32 * 1e3
let repeat_mv     = (out_10 - out_0) * 1e3
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_mv = $&offset_mv"
echo "code = $&code"
echo "lsb_mv = $&lsb_mv"
echo "repeat_mv = $&repeat_mv"
echo "unsure = $&unsure"
.endc
.end
