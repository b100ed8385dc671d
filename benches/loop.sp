* loop gain at a DC hold point, probes at OUT and in the loop through CM1
* ============================================================================
* loop.sp : loop gains, pair current and closed-loop step
* ============================================================================
* The probe must sit between the amplifier output and Rf, which both lie
* inside channel, so the deck builds the channel's analog path itself (bias,
* amp, fbnet, trimdac at code 32, the same wire estimates) and opens the loop.
*
* With switchpoint = +1 or -1 the hold point moves by one switching point
* (VSW = 2/3 VLV at the corner), where both output stages conduct. There the
* handover's local positive loop can move the dominant pole into the right
* half-plane, so the loop gain starts in antiphase. The post script then
* prints the pole's frequency, checks that the phase turns counterclockwise
* through it (the one encirclement that a single open-loop RHP pole needs)
* and reads the margin at the crossover above it.
*
* The probe at OUT breaks only the path through Rf. The loop that closes
* through CM1 around stage 2 and the output devices stays closed there, and
* with 1 nF on OUT it rang at 5 MHz while the probe at OUT read 71 deg. The
* second probe (vcm1 and icm1 in amp_probed below) breaks that loop.
*
* With fullscale = +1 or -1 a slow ramp of IN first finds where OUT clips,
* and the hold point is set to 90 % of that level, so the high stage carries
* about 90 % of the corner's clip current into the load. The ramp takes
* 200 us to +/-1.8 V, quasi-static against the 0.5 MHz loop. A DC sweep did
* the same at +1 but found no operating point past -VSW at -1, even in
* 50 mV steps or started from the clipped end.

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* 1 pA/V from every node to ground (rshunt). Switched-off branches, such as
* the low gates' idle replicas after DRIVE (GPLR, SNLC in the driver), leave
* nodes that only off devices touch. At -40 C their leakage is far below
* gmin, so no operating point converged directly at ss_cold with OUT beyond
* VNL: gmin stepping failed from any start, even from a settled transient.
* 1 pA/V is the order of a junction's leakage and moves no node that carries
* a current above a few pA. With it, and the default sparse solver, the hold
* point at -0.6 V into 16 ohm at ss_cold and the one at 0 V into 200 pF at
* ff_hot converged in the first Newton run from OUT at its hold level alone,
* in under 10 s, and the hold points at tt by gmin stepping. KLU with rshunt
* failed at ff_hot without a table of every node voltage of a settled tt
* solution.
.option rshunt=1e12 keepopinfo

.param switchpoint = 0
.param fullscale   = 0
.param vstep       = 5m
.param outer_only  = 0
.csparam outer_only = {outer_only}

* ----------------------------------------------------------------------------
* Supplies and fixed levels
* ----------------------------------------------------------------------------
vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlv}
vnl     VNL     0  {-vlv}
vena    ENA     0  {vdd}
venab   ENA_B   0  {-vdd}
vmute   MUTE    0  {-vdd}
vmuteb  MUTE_B  0  {vdd}

* ----------------------------------------------------------------------------
* Amplifier of spice/amp.spice with a probe in the CM1 path
* ----------------------------------------------------------------------------
* The probe stays at 0 V and 0 A except where the control block drives it.
.subckt amp_probed SUM OUT AGND VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENA ENA_B DRV DRV_B
xstage1   SUM AGND V1 IB_S1 ENA VPH VNH                        stage1
xdriver   V1 GPLD GPHD GNLD GNHD SPL SPH SNL SNH ISU ISD IB_DRV
+         ENA ENA_B DRV DRV_B OUT VPL VNL VPH VNH              driver
xout      GPL GPH GNL GNH OUT ISU ISD VPH VNH VPL VNL          outstage
xhandover OUT VSWP VSWN SPL SPH SNL SNH IB_HO ENA VPH VNH      handover
xvswitch  VSWP VSWN VPL VNL AGND VNH VPH ENA ENA_B             vswitch
xcm1      CM1T V1 cap_cmim w=148.3e-6 l=148.3e-6 m=1
vcm1      CM1T OUT 0
icm1      0    OUT 0
xwgpl     GPLD GPL VNH                                         amp_wire_gate
xwgph     GPHD GPH VNH                                         amp_wire_gate
xwgnl     GNLD GNL VNH                                         amp_wire_gate
xwgnh     GNHD GNH VNH                                         amp_wire_gate
.ends amp_probed

* ----------------------------------------------------------------------------
* Analog path of the channel, unmuted, code 32
* ----------------------------------------------------------------------------
xbias   ENA ENA_B IB_S1 IB_DRV IB_HO IB_CMP IB_DAC VPH VNH 0           bias
xamp    SUM_A OUT_A 0 VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENA ENA_B
+       ENA ENA_B                                                     amp_probed
xfb     IN SUM FB 0 MUTE MUTE_B VPH VNH                               fbnet
xdac    SUM VPH VNH VNH VNH VNH VNH VNH VPH VPH VPH VPH VPH
+       MUTE MUTE_B IB_DAC VPH VNH 0                                  trimdac
xw_out  OUT_A OUT VNH  wireload r=0.1 c=0.5p
xw_sum  SUM SUM_A VNH  wireload r=10 c=0.1p

* comparator stays off, its bias output goes straight to VPH
vcmp    IB_CMP  VPH  0

* the control block reads the full-scale polarity
.csparam fullscale = {fullscale}

* ----------------------------------------------------------------------------
* Hold point, load and probe
* ----------------------------------------------------------------------------
* OUT is held at vhold plus switchpoint times VSW (2/3 VLV). IN steps by 5 mV
* at 1 us for the closed-loop check; the operating point and both AC runs see
* the DC level only.
vsig    INS     0    dc {-vhold - switchpoint * 2 * vlv / 3}
+       pulse({-vhold - switchpoint * 2 * vlv / 3}
+       {-vhold - switchpoint * 2 * vlv / 3 - vstep} 1u 5n 5n 1 2)
rsig    INS     IN   50

* Every operating point starts with OUT at its hold level. Without that (and
* before rshunt), gmin and source stepping failed at tt into 16 ohm at -0.6 V
* and into 200 pF at +0.6 V, and the transient fallback, which stops after
* 10 us, left OUT up to 13 mV off its hold level.
.nodeset v(out) = {vhold + switchpoint * 2 * vlv / 3}

vload   OUT     OUTL 0
rl      OUTL    0    {rload}
cl      OUTL    0    {cload}
vprobe  FB      OUT  dc 0 ac 1
iinj    0       OUT  dc 0 ac 0

.control
* ----------------------------------------------------------------------------
* Full-current hold point
* ----------------------------------------------------------------------------
* The operating point at the hold level may need ngspice's transient
* fallback; the post script checks that OUT sits within 2 % of its target.
if abs(fullscale) > 0.5
  set polarity = $&fullscale
  let sweep_stop = -1.8 * fullscale
  alter @vsig[pulse] = [ 0 $&sweep_stop 0 200e-6 5e-9 1 2 ]
  tran 0.2u 200u 0 0.2u
  wrdata loop_sweep.txt v(in) v(out)
  let clip   = vecmax(v(out) * $polarity)
  let target = 0.9 * clip * $polarity
  echo "clip at $&clip V, hold at $&target V"
  alterparam vhold = $&target
  reset
end

* ----------------------------------------------------------------------------
* Loop through Rf, probe at OUT
* ----------------------------------------------------------------------------
* voltage injection, from far below the dominant pole where a sound loop is
* still in phase
ac dec 40 1e-3 1e9
let out_re = real(v(out))
let out_im = imag(v(out))
let fb_re  = real(v(fb))
let fb_im  = imag(v(fb))
wrdata loop_voltage.txt out_re out_im fb_re fb_im

* The hold point is read from the operating point that this first AC run
* keeps (keepopinfo), which saves a separate op and its gmin stepping.
setplot previous
wrdata loop_dc.txt v(out) i(vpl) i(vnl) i(vload) i(vprobe)
echo "hold point: OUT at $&v(out) V"

* current injection into the amplifier side
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e-3 1e9
let probe_re = -real(i(vprobe))
let probe_im = -imag(i(vprobe))
wrdata loop_current.txt probe_re probe_im
alter @iinj[acmag] = 0

* the model bench fits the loop through Rf alone
if outer_only < 0.5

* ----------------------------------------------------------------------------
* Loop through CM1, probe inside amp
* ----------------------------------------------------------------------------
alter @v.xamp.vcm1[acmag] = 1
ac dec 40 1e2 1e9
let out_re = real(v(out_a))
let out_im = imag(v(out_a))
let fb_re  = real(v(xamp.cm1t))
let fb_im  = imag(v(xamp.cm1t))
wrdata loop_inner_voltage.txt out_re out_im fb_re fb_im

alter @v.xamp.vcm1[acmag] = 0
alter @i.xamp.icm1[acmag] = 1
ac dec 40 1e2 1e9
let probe_re = -real(i(v.xamp.vcm1))
let probe_im = -imag(i(v.xamp.vcm1))
wrdata loop_inner_current.txt probe_re probe_im

* ----------------------------------------------------------------------------
* Closed-loop step
* ----------------------------------------------------------------------------
* A 10 ns step limit read the overshoot and ringing at tt within 0.03 % of
* the step of a 2 ns run, and OUT was within 1 % of its final level 2.2 us
* after the step, so 6 us leave the end level well settled.
tran 10n 6u 0 10n
wrdata loop_step.txt v(out)
end
.endc
.end
