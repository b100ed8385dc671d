* ============================================================================
* comparator.sp : comparator input offset by decision search
* ============================================================================

.param vin = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vph   vph  0 {vdd}
vnh   vnh  0 {-vdd}
vena  ena  0 {vdd}
venb  enab 0 {-vdd}

xbias ena enab ibs1 ibdrv ibho ibcmp ibdac vph vnh 0 bias
vs1   vph   ibs1  0
vdrv  vph   ibdrv 0
vho   vph   ibho  0
vdac  ibdac vnh   0

* ----------------------------------------------------------------------------
* Comparator, one clock edge at 1 us
* ----------------------------------------------------------------------------
vinp  inp  0    {vin}
vck   cks  0    pulse({-vdd} {vdd} 1u 5n 5n 0.5u 4u)
rck   cks  clk  100
vckb  ckbs 0    pulse({vdd} {-vdd} 1u 5n 5n 0.5u 4u)
rckb  ckbs clkb 100

xcmp  inp 0 clk clkb ena enab ibcmp q qb vph vnh comparator

* next stage, as in the channel
vdig  dvdd vnh {vdig}
xlsd  qb cmp dvdd vnh lsdown

.control
set num_threads=1

* Bisection over +/-4 mV, ten steps. Q is read 400 ns after the clock edge
* and again after the clock has fallen, and the two reads must agree.
let low   = -4m
let high  = 4m
let holds = 1
let step  = 0
while step < 10
  let mid = (low + high) / 2
  alterparam vin = $&mid
  reset
  tran 5n 1.9u
  let window  = (time gt 1.38u) and (time lt 1.42u)
  let qdecide = mean(v(q) * window) / mean(window)
  let window  = (time gt 1.83u) and (time lt 1.87u)
  let qheld   = mean(v(q) * window) / mean(window)
  if qdecide * qheld lt 0
    let holds = 0
  end
  if qdecide gt 0
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end

* a search pinned at a limit has not found the offset
let pinned = (low eq -4m) or (high eq 4m)
if holds eq 0
  echo "comparator lost its decision while the clock was low"
else
  if pinned
    echo "decision search reached its limit"
  else
    let offset_mv = (low + high) / 2 * 1e3
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
