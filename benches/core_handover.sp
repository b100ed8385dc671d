* handover switching points against VSWP and VSWN, DC sweep of OUT
* ============================================================================
* core_handover.sp : handover pair current split against OUT
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vph    VPH     0    {vdd}
vnh    VNH     0    {-vdd}
vena   ENA_S   0    {vdd}
rena   ENA_S   ENA  100

* The bias cell sinks IHO/2 from the reference diode.
ib     IB      VNH  5u

* ----------------------------------------------------------------------------
* Switching levels, through the divider's own source resistance
* ----------------------------------------------------------------------------
vswp   VSWP_S  0    {2 * vlv / 3}
rswp   VSWP_S  VSWP 67k
vswn   VSWN_S  0    {-2 * vlv / 3}
rswn   VSWN_S  VSWN 67k

* ----------------------------------------------------------------------------
* OUT swept, pair outputs held at the driver's cascode sources
* ----------------------------------------------------------------------------
vout   OUT_S   0    0
rout   OUT_S   OUT  16
vsph   SPH     0    {-vdd + 0.4}
vspl   SPL     0    {-vdd + 0.4}
vsnh   SNH     0    {vdd - 0.4}
vsnl   SNL     0    {vdd - 0.4}

xdut   OUT VSWP VSWN SPL SPH SNL SNH IB ENA VPH VNH  handover

.dc vout -0.9 0.9 1m

.control
run
let split_p = i(vsph) - i(vspl)
let split_n = i(vsnh) - i(vsnl)
meas dc out_p when split_p = 0
meas dc out_n when split_n = 0
let switch_p_mv = (out_p - v(vswp)[0]) * 1000
let switch_n_mv = (out_n - v(vswn)[0]) * 1000
let switch_mv = switch_p_mv
if abs(switch_n_mv) > abs(switch_p_mv)
  let switch_mv = switch_n_mv
end
echo "switch_p_mv = $&switch_p_mv"
echo "switch_n_mv = $&switch_n_mv"
echo "switch_mv = $&switch_mv"
.endc

.end
