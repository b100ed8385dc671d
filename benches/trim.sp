* ============================================================================
* trim.sp : output offset before and after the trim search
* ============================================================================
.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* The channel's operating point with the amplifier enabled does not converge
* from scratch, and a transient paused to alter a source fails to resume, so
* the search runs in one transient. Bench sample-and-hold elements take the
* sign of the comparator preamplifier at the end of each trial and drive the
* bit pins from it. Each state lasts 6 us and is read as the mean of its
* last 0.5 us. Pins move along 100 ns ramps that start 100 ns into a state.
*   state 0          raw offset, code 32, unmuted
*   states 1 to 6    trial of bit 5 down to bit 0, muted
*   state 7          selected code, unmuted
*   states 8 to 10   codes 16, 48 and 32, unmuted

* A 100 fF capacitor is added on every node, because without it the transient
* stalls at enable or at a MUTE edge in about one sample of three (time step
* too small at OUT or IN).
.option cshunt=1e-13

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tramp  = 5u
.param tena   = 6u
.param settle = 6u
.param t0  = 50u
.param t1  = {t0 + settle}    t2  = {t0 + 2 * settle}  t3 = {t0 + 3 * settle}
.param t4  = {t0 + 4 * settle}  t5  = {t0 + 5 * settle}  t6 = {t0 + 6 * settle}
.param t7  = {t0 + 7 * settle}  t8  = {t0 + 8 * settle}  t9 = {t0 + 9 * settle}
.param t10 = {t0 + 10 * settle}
.func ramp(x) {min(1, max(0, (x - 0.1u) / 0.1u))}

.csparam vdig   = {vdig}
.csparam settle = {settle}
.csparam t0     = {t0}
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
* Decisions, 1 keeps the trial bit and 0 clears it (OUT above AGND)
* ----------------------------------------------------------------------------
.func keep(x) {0.5 * (1 - tanh(x / 1m))}

bh5   0 h5  i = 1e-5 * ((time > {t1 - 0.5u}) && (time < {t1}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h5))
bh4   0 h4  i = 1e-5 * ((time > {t2 - 0.5u}) && (time < {t2}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h4))
bh3   0 h3  i = 1e-5 * ((time > {t3 - 0.5u}) && (time < {t3}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h3))
bh2   0 h2  i = 1e-5 * ((time > {t4 - 0.5u}) && (time < {t4}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h2))
bh1   0 h1  i = 1e-5 * ((time > {t5 - 0.5u}) && (time < {t5}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h1))
bh0   0 h0  i = 1e-5 * ((time > {t6 - 0.5u}) && (time < {t6}) ? 1 : 0)
+                * (keep(v(xchan.xcmp.op, xchan.xcmp.om)) - v(h0))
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
* trial from its state on, then the decision, then codes 16, 48 and 32
bd5   pd5   vnh  v = {vdig} * ((1 - ramp(time - {t1}) * (v(h5) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7})) + ramp(time - {t8}))
bd4   pd4   vnh  v = {vdig} * ((ramp(time - {t1}) - ramp(time - {t2}) * (v(h4) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7})) + ramp(time - {t7}) - ramp(time - {t9}))
bd3   pd3   vnh  v = {vdig} * (ramp(time - {t2}) - ramp(time - {t3}) * (v(h3) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7}))
bd2   pd2   vnh  v = {vdig} * (ramp(time - {t3}) - ramp(time - {t4}) * (v(h2) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7}))
bd1   pd1   vnh  v = {vdig} * (ramp(time - {t4}) - ramp(time - {t5}) * (v(h1) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7}))
bd0   pd0   vnh  v = {vdig} * (ramp(time - {t5}) - ramp(time - {t6}) * (v(h0) > 0.5 ? 0 : 1))
+                 * (1 - ramp(time - {t7}))
vmute pmute vnh  pwl(0 0 {t0 + 0.1u} 0 {t0 + 0.2u} {vdig} {t6 + 0.1u} {vdig} {t6 + 0.2u} 0)
vena  pena  vnh  pwl(0 0 {tena} 0 {tena + 5n} {vdig})
vclk  pclk  vnh  0

* time points at the corners of every ramp, where the bit pins would
* otherwise be stepped over
vmark mark 0 pwl(0 0
+ {t1 + 0.1u} 0 {t1 + 0.2u} 1 {t2 + 0.1u} 0 {t2 + 0.2u} 1 {t3 + 0.1u} 0 {t3 + 0.2u} 1
+ {t4 + 0.1u} 0 {t4 + 0.2u} 1 {t5 + 0.1u} 0 {t5 + 0.2u} 1 {t6 + 0.1u} 0 {t6 + 0.2u} 1
+ {t7 + 0.1u} 0 {t7 + 0.2u} 1 {t8 + 0.1u} 0 {t8 + 0.2u} 1 {t9 + 0.1u} 0 {t9 + 0.2u} 1)
rmark mark 0 1k

xchan in out 0 vph vnh vpl vnl dvdd pd5 pd4 pd3 pd2 pd1 pd0 pmute pena pclk cmp
+     channel

.control
set num_threads=1
tran 0.2u $&finish 0 0.5u uic

* ----------------------------------------------------------------------------
* OUT at the end of each unmuted state
* ----------------------------------------------------------------------------
foreach state 0 7 8 9 10
  let ends   = t0 + $state * settle
  let window = (time gt ends - 0.5u) and (time le ends)
  let out_$state = mean(v(out) * window) / mean(window)
end

* ----------------------------------------------------------------------------
* Code from the held decisions
* ----------------------------------------------------------------------------
let last = length(time) - 1
let code = 0
foreach k 5 4 3 2 1 0
  let held = v(h$k)
  if held[$&last] gt 0.5
    let code = code + 2^$k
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
  if abs(repeat_mv) gt 0.05
    echo "raw offset did not repeat: $&offset_raw_mv mV, then $&repeat_mv mV apart"
  else
    echo "offset_raw_mv = $&offset_raw_mv"
    echo "offset_mv = $&offset_mv"
    echo "code = $&code"
    echo "lsb_mv = $&lsb_mv"
  end
end
.endc
.end
