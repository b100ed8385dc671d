* loop gain at a DC hold point, two-injection probe at OUT
* ============================================================================
* loop.sp : loop gain, pair current and closed-loop step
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
* and reads the margin at the crossover above it. The closed-loop step at
* the end cross-checks the margin.

.include $ROOT/spice/amp.spice
.include $ROOT/spice/channel.spice

* KLU: the default solver takes minutes for each gmin-stepped operating point
* at ss_cold, and this deck solves four of them (op, two ac, the step). With
* KLU the 200 pF hold at 0 V needs gmin stepped in smaller factors.
.option klu gminfactor=2

.param switchpoint = 0
.param vstep       = 5m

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
* Analog path of the channel, unmuted, code 32
* ----------------------------------------------------------------------------
xbias   ENA ENA_B IB_S1 IB_DRV IB_HO IB_CMP IB_DAC VPH VNH 0           bias
xamp    SUM_A OUT_A 0 VPH VNH VPL VNL IB_S1 IB_DRV IB_HO ENA ENA_B
+       ENA ENA_B                                                     amp
xfb     IN SUM FB 0 MUTE MUTE_B VPH VNH                               fbnet
xdac    SUM VPH VNH VNH VNH VNH VNH VNH VPH VPH VPH VPH VPH
+       MUTE MUTE_B IB_DAC VPH VNH 0                                  trimdac
xw_out  OUT_A OUT VNH  wireload r=0.1 c=0.5p
xw_sum  SUM SUM_A VNH  wireload r=10 c=0.1p

* comparator stays off, its bias output goes straight to VPH
vcmp    IB_CMP  VPH  0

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

* Every operating point starts with OUT at its hold level. Without that, gmin
* and source stepping failed at tt into 16 ohm at -0.6 V and into 200 pF at
* +0.6 V, and the transient fallback left OUT up to 13 mV off its hold level.
.nodeset v(out) = {vhold + switchpoint * 2 * vlv / 3}

vload   OUT     OUTL 0
rl      OUTL    0    {rload}
cl      OUTL    0    {cload}
vprobe  FB      OUT  dc 0 ac 1
iinj    0       OUT  dc 0 ac 0

* ----------------------------------------------------------------------------
* Initial guess
* ----------------------------------------------------------------------------
* The other nodes start from the settled tt solution with OUT at 0 V into
* 200 pF, as written by wrnodev. The 200 pF hold at 0 V converges at ff_hot
* only from the whole table, and the tt and ff_hot points at 0 V then need no
* gmin stepping. KLU stops the run on a nodeset at a node without a diagonal
* entry, so FB and the resistor taps in fbnet and vswitch are left out. After
* a netlist change the table is taken again and every corner is rerun.

* bias
.nodeset
+ v(xbias.ng)=-0.916114  v(xbias.pg)=0.465164   v(xbias.nr)=-1.43499   v(xbias.sa)=1.5
+ v(xbias.su)=1.5        v(xbias.pz)=0.467386   v(xbias.nb)=-0.649223  v(xbias.cy)=-0.025129
+ v(ib_s1)=0.414294      v(ib_drv)=0.414294     v(ib_ho)=0.414294      v(xbias.cx)=-0.900815
+ v(ib_dac)=-0.707475

* stage 1
.nodeset
+ v(xamp.xstage1.tail)=0.905729   v(xamp.xstage1.fa)=-0.739532
+ v(xamp.xstage1.fb)=-0.733664    v(xamp.xstage1.bn)=2.48708e-05
+ v(xamp.xstage1.xa)=0.125042     v(xamp.xstage1.cn)=0.161652
+ v(xamp.v1)=0.883222

* driver
.nodeset
+ v(xamp.xdriver.bn)=-0.442275   v(xamp.xdriver.cn)=-0.208889   v(xamp.xdriver.cp)=-0.162509
+ v(xamp.xdriver.d2)=-0.525771   v(xamp.spl)=-1.05497           v(xamp.sph)=-0.974098
+ v(xamp.gnld)=0.280328          v(xamp.gnhd)=-1.39752          v(xamp.gpld)=-0.411848
+ v(xamp.xdriver.splc)=-1.04895  v(xamp.gphd)=1.40983           v(xamp.xdriver.lb)=0.458444
+ v(xamp.snl)=0.908742           v(xamp.xdriver.la)=0.446424    v(xamp.snh)=0.837294
+ v(xamp.xdriver.snlc)=0.894     v(xamp.isu)=-0.600851          v(xamp.xdriver.vu)=0.280244
+ v(xamp.isd)=0.153121           v(xamp.xdriver.vr)=0.219844    v(xamp.xdriver.sa)=-0.62593
+ v(xamp.xdriver.sb)=-0.639793   v(xamp.xdriver.ts)=-0.872771   v(xamp.xdriver.gtp)=-0.415833
+ v(xamp.xdriver.gdp)=0.424962   v(xamp.xdriver.gap)=1.35307    v(xamp.xdriver.gtn)=0.618691
+ v(xamp.xdriver.gdn)=-0.574233  v(xamp.xdriver.gan)=-1.35827   v(xamp.xdriver.d2r)=-0.749535
+ v(xamp.xdriver.yr)=-0.621275   v(xamp.xdriver.v1r)=1.47909

* output stage
.nodeset
+ v(xamp.gnl)=0.280328              v(xamp.gpl)=-0.411848
+ v(xamp.gph)=1.40983               v(xamp.xout.zpl)=-0.411848
+ v(xamp.xout.x7.1)=-0.411848       v(xamp.gnh)=-1.39752
+ v(xamp.xout.znh)=-1.39752         v(xamp.xout.znl)=0.280328
+ v(xamp.xout.zph)=1.40983          v(xamp.xout.x112.1)=1.40983
+ v(xamp.xout.x126.1)=-1.39752      v(xamp.xout.x127.1)=0.280328
+ v(xamp.xout.net_156_23_n54_65)=0  v(xamp.xout.net_156_23_n93_15)=0
+ v(xamp.xout.net_156_23_46_35)=0   v(xamp.xout.net_156_23_7_85)=0

* handover
.nodeset
+ v(xamp.xhandover.xl)=-1.49998   v(xamp.vswp)=0.401393
+ v(xamp.xhandover.tp)=0.937404   v(xamp.xhandover.yl)=1.5
+ v(xamp.xhandover.xh)=0.045962   v(xamp.xhandover.yh)=0.312968
+ v(xamp.xhandover.tn)=-0.794176  v(xamp.vswn)=-0.405337
+ v(xamp.xhandover.bn)=-0.442275

* switching levels
.nodeset
+ v(xamp.xvswitch.swp)=0.00417902  v(xamp.xvswitch.swn)=-0.0160098

* feedback network
.nodeset
+ v(sum_a)=9.65781e-05    v(in)=4.77749e-07       v(xfb.nin)=9.57281e-05
+ v(sum)=9.65781e-05      v(xfb.nf)=9.71237e-05   v(xfb.nsh)=1.22658e-10

* trim DAC
.nodeset
+ v(xdac.nr1)=-1.39804      v(xdac.nr2)=-1.44286      v(xdac.nr3)=-1.47454
+ v(xdac.pref)=0.582351     v(xdac.nc1)=-1.3972       v(xdac.nc2)=-1.44251
+ v(xdac.nc3)=-1.4744       v(xdac.pr1)=1.47376       v(xdac.pr2)=1.44162
+ v(xdac.pr3)=1.39715       v(xdac.ph1)=1.4874        v(xdac.ph2)=1.47369
+ v(xdac.ph3)=1.45855       v(xdac.ph4)=1.44146       v(xdac.ph5)=1.4215
+ v(xdac.ph6)=1.39678       v(xdac.ph7)=1.36184       v(xdac.hu)=0.000756029
+ v(xdac.c5)=-0.00691527    v(xdac.c4)=-0.0035155     v(xdac.c3)=-0.00176036
+ v(xdac.c2)=-0.00088084    v(xdac.c1)=-0.000440586   v(xdac.c0)=-0.000220335
+ v(xdac.pf0_1)=1.47375     v(xdac.pf0_2)=1.4416      v(xdac.pf0_3)=1.39711
+ v(xdac.pf1_1)=1.47375     v(xdac.pf1_2)=1.4416      v(xdac.pf1_3)=1.39711
+ v(xdac.pf2_1)=1.47375     v(xdac.pf2_2)=1.4416      v(xdac.pf2_3)=1.39711
+ v(xdac.pf3_1)=1.47375     v(xdac.pf3_2)=1.4416      v(xdac.pf3_3)=1.39711
+ v(xdac.pf4_1)=1.47375     v(xdac.pf4_2)=1.4416      v(xdac.pf4_3)=1.39711
+ v(xdac.pf5_1)=1.47375     v(xdac.pf5_2)=1.4416      v(xdac.pf5_3)=1.39711
+ v(xdac.pf6_1)=1.47375     v(xdac.pf6_2)=1.4416      v(xdac.pf6_3)=1.39711
+ v(xdac.pf7_1)=1.47375     v(xdac.pf7_2)=1.4416      v(xdac.pf7_3)=1.39711
+ v(xdac.pf8_1)=1.47375     v(xdac.pf8_2)=1.4416      v(xdac.pf8_3)=1.39711
+ v(xdac.pf9_1)=1.47375     v(xdac.pf9_2)=1.4416      v(xdac.pf9_3)=1.39711
+ v(xdac.pf10_1)=1.47375    v(xdac.pf10_2)=1.4416     v(xdac.pf10_3)=1.39711
+ v(xdac.pf11_1)=1.47375    v(xdac.pf11_2)=1.4416     v(xdac.pf11_3)=1.39711
+ v(xdac.pf12_1)=1.47375    v(xdac.pf12_2)=1.4416     v(xdac.pf12_3)=1.39711
+ v(xdac.pf13_1)=1.47375    v(xdac.pf13_2)=1.4416     v(xdac.pf13_3)=1.39711
+ v(xdac.pf14_1)=1.47375    v(xdac.pf14_2)=1.4416     v(xdac.pf14_3)=1.39711
+ v(xdac.pf15_1)=1.47375    v(xdac.pf15_2)=1.4416     v(xdac.pf15_3)=1.39711
+ v(xdac.pf16_1)=1.47375    v(xdac.pf16_2)=1.4416     v(xdac.pf16_3)=1.39711
+ v(xdac.pf17_1)=1.47375    v(xdac.pf17_2)=1.4416     v(xdac.pf17_3)=1.39711
+ v(xdac.pf18_1)=1.47375    v(xdac.pf18_2)=1.4416     v(xdac.pf18_3)=1.39711
+ v(xdac.pf19_1)=1.47375    v(xdac.pf19_2)=1.4416     v(xdac.pf19_3)=1.39711
+ v(xdac.pf20_1)=1.47375    v(xdac.pf20_2)=1.4416     v(xdac.pf20_3)=1.39711
+ v(xdac.pf21_1)=1.47375    v(xdac.pf21_2)=1.4416     v(xdac.pf21_3)=1.39711
+ v(xdac.pf22_1)=1.47375    v(xdac.pf22_2)=1.4416     v(xdac.pf22_3)=1.39711
+ v(xdac.pf23_1)=1.47375    v(xdac.pf23_2)=1.4416     v(xdac.pf23_3)=1.39711
+ v(xdac.pf24_1)=1.47375    v(xdac.pf24_2)=1.4416     v(xdac.pf24_3)=1.39711
+ v(xdac.pf25_1)=1.47375    v(xdac.pf25_2)=1.4416     v(xdac.pf25_3)=1.39711
+ v(xdac.pf26_1)=1.47375    v(xdac.pf26_2)=1.4416     v(xdac.pf26_3)=1.39711
+ v(xdac.pf27_1)=1.47375    v(xdac.pf27_2)=1.4416     v(xdac.pf27_3)=1.39711
+ v(xdac.pf28_1)=1.47375    v(xdac.pf28_2)=1.4416     v(xdac.pf28_3)=1.39711
+ v(xdac.pf29_1)=1.47375    v(xdac.pf29_2)=1.4416     v(xdac.pf29_3)=1.39711
+ v(xdac.pf30_1)=1.47375    v(xdac.pf30_2)=1.4416     v(xdac.pf30_3)=1.39711
+ v(xdac.pf31_1)=1.47375    v(xdac.pf31_2)=1.4416     v(xdac.pf31_3)=1.39711
+ v(xdac.b5u0_1)=-1.39751   v(xdac.b5u0_2)=-1.44264   v(xdac.b5u0_3)=-1.47445
+ v(xdac.b5u1_1)=-1.39751   v(xdac.b5u1_2)=-1.44264   v(xdac.b5u1_3)=-1.47445
+ v(xdac.b5u2_1)=-1.39751   v(xdac.b5u2_2)=-1.44264   v(xdac.b5u2_3)=-1.47445
+ v(xdac.b5u3_1)=-1.39751   v(xdac.b5u3_2)=-1.44264   v(xdac.b5u3_3)=-1.47445
+ v(xdac.b5u4_1)=-1.39751   v(xdac.b5u4_2)=-1.44264   v(xdac.b5u4_3)=-1.47445
+ v(xdac.b5u5_1)=-1.39751   v(xdac.b5u5_2)=-1.44264   v(xdac.b5u5_3)=-1.47445
+ v(xdac.b5u6_1)=-1.39751   v(xdac.b5u6_2)=-1.44264   v(xdac.b5u6_3)=-1.47445
+ v(xdac.b5u7_1)=-1.39751   v(xdac.b5u7_2)=-1.44264   v(xdac.b5u7_3)=-1.47445
+ v(xdac.b5u8_1)=-1.39751   v(xdac.b5u8_2)=-1.44264   v(xdac.b5u8_3)=-1.47445
+ v(xdac.b5u9_1)=-1.39751   v(xdac.b5u9_2)=-1.44264   v(xdac.b5u9_3)=-1.47445
+ v(xdac.b5u10_1)=-1.39751  v(xdac.b5u10_2)=-1.44264  v(xdac.b5u10_3)=-1.47445
+ v(xdac.b5u11_1)=-1.39751  v(xdac.b5u11_2)=-1.44264  v(xdac.b5u11_3)=-1.47445
+ v(xdac.b5u12_1)=-1.39751  v(xdac.b5u12_2)=-1.44264  v(xdac.b5u12_3)=-1.47445
+ v(xdac.b5u13_1)=-1.39751  v(xdac.b5u13_2)=-1.44264  v(xdac.b5u13_3)=-1.47445
+ v(xdac.b5u14_1)=-1.39751  v(xdac.b5u14_2)=-1.44264  v(xdac.b5u14_3)=-1.47445
+ v(xdac.b5u15_1)=-1.39751  v(xdac.b5u15_2)=-1.44264  v(xdac.b5u15_3)=-1.47445
+ v(xdac.b5u16_1)=-1.39751  v(xdac.b5u16_2)=-1.44264  v(xdac.b5u16_3)=-1.47445
+ v(xdac.b5u17_1)=-1.39751  v(xdac.b5u17_2)=-1.44264  v(xdac.b5u17_3)=-1.47445
+ v(xdac.b5u18_1)=-1.39751  v(xdac.b5u18_2)=-1.44264  v(xdac.b5u18_3)=-1.47445
+ v(xdac.b5u19_1)=-1.39751  v(xdac.b5u19_2)=-1.44264  v(xdac.b5u19_3)=-1.47445
+ v(xdac.b5u20_1)=-1.39751  v(xdac.b5u20_2)=-1.44264  v(xdac.b5u20_3)=-1.47445
+ v(xdac.b5u21_1)=-1.39751  v(xdac.b5u21_2)=-1.44264  v(xdac.b5u21_3)=-1.47445
+ v(xdac.b5u22_1)=-1.39751  v(xdac.b5u22_2)=-1.44264  v(xdac.b5u22_3)=-1.47445
+ v(xdac.b5u23_1)=-1.39751  v(xdac.b5u23_2)=-1.44264  v(xdac.b5u23_3)=-1.47445
+ v(xdac.b5u24_1)=-1.39751  v(xdac.b5u24_2)=-1.44264  v(xdac.b5u24_3)=-1.47445
+ v(xdac.b5u25_1)=-1.39751  v(xdac.b5u25_2)=-1.44264  v(xdac.b5u25_3)=-1.47445
+ v(xdac.b5u26_1)=-1.39751  v(xdac.b5u26_2)=-1.44264  v(xdac.b5u26_3)=-1.47445
+ v(xdac.b5u27_1)=-1.39751  v(xdac.b5u27_2)=-1.44264  v(xdac.b5u27_3)=-1.47445
+ v(xdac.b5u28_1)=-1.39751  v(xdac.b5u28_2)=-1.44264  v(xdac.b5u28_3)=-1.47445
+ v(xdac.b5u29_1)=-1.39751  v(xdac.b5u29_2)=-1.44264  v(xdac.b5u29_3)=-1.47445
+ v(xdac.b5u30_1)=-1.39751  v(xdac.b5u30_2)=-1.44264  v(xdac.b5u30_3)=-1.47445
+ v(xdac.b5u31_1)=-1.39751  v(xdac.b5u31_2)=-1.44264  v(xdac.b5u31_3)=-1.47445
+ v(xdac.b4u0_1)=-1.3975    v(xdac.b4u0_2)=-1.44263   v(xdac.b4u0_3)=-1.47445
+ v(xdac.b4u1_1)=-1.3975    v(xdac.b4u1_2)=-1.44263   v(xdac.b4u1_3)=-1.47445
+ v(xdac.b4u2_1)=-1.3975    v(xdac.b4u2_2)=-1.44263   v(xdac.b4u2_3)=-1.47445
+ v(xdac.b4u3_1)=-1.3975    v(xdac.b4u3_2)=-1.44263   v(xdac.b4u3_3)=-1.47445
+ v(xdac.b4u4_1)=-1.3975    v(xdac.b4u4_2)=-1.44263   v(xdac.b4u4_3)=-1.47445
+ v(xdac.b4u5_1)=-1.3975    v(xdac.b4u5_2)=-1.44263   v(xdac.b4u5_3)=-1.47445
+ v(xdac.b4u6_1)=-1.3975    v(xdac.b4u6_2)=-1.44263   v(xdac.b4u6_3)=-1.47445
+ v(xdac.b4u7_1)=-1.3975    v(xdac.b4u7_2)=-1.44263   v(xdac.b4u7_3)=-1.47445
+ v(xdac.b4u8_1)=-1.3975    v(xdac.b4u8_2)=-1.44263   v(xdac.b4u8_3)=-1.47445
+ v(xdac.b4u9_1)=-1.3975    v(xdac.b4u9_2)=-1.44263   v(xdac.b4u9_3)=-1.47445
+ v(xdac.b4u10_1)=-1.3975   v(xdac.b4u10_2)=-1.44263  v(xdac.b4u10_3)=-1.47445
+ v(xdac.b4u11_1)=-1.3975   v(xdac.b4u11_2)=-1.44263  v(xdac.b4u11_3)=-1.47445
+ v(xdac.b4u12_1)=-1.3975   v(xdac.b4u12_2)=-1.44263  v(xdac.b4u12_3)=-1.47445
+ v(xdac.b4u13_1)=-1.3975   v(xdac.b4u13_2)=-1.44263  v(xdac.b4u13_3)=-1.47445
+ v(xdac.b4u14_1)=-1.3975   v(xdac.b4u14_2)=-1.44263  v(xdac.b4u14_3)=-1.47445
+ v(xdac.b4u15_1)=-1.3975   v(xdac.b4u15_2)=-1.44263  v(xdac.b4u15_3)=-1.47445
+ v(xdac.b3u0_1)=-1.3975    v(xdac.b3u0_2)=-1.44263   v(xdac.b3u0_3)=-1.47445
+ v(xdac.b3u1_1)=-1.3975    v(xdac.b3u1_2)=-1.44263   v(xdac.b3u1_3)=-1.47445
+ v(xdac.b3u2_1)=-1.3975    v(xdac.b3u2_2)=-1.44263   v(xdac.b3u2_3)=-1.47445
+ v(xdac.b3u3_1)=-1.3975    v(xdac.b3u3_2)=-1.44263   v(xdac.b3u3_3)=-1.47445
+ v(xdac.b3u4_1)=-1.3975    v(xdac.b3u4_2)=-1.44263   v(xdac.b3u4_3)=-1.47445
+ v(xdac.b3u5_1)=-1.3975    v(xdac.b3u5_2)=-1.44263   v(xdac.b3u5_3)=-1.47445
+ v(xdac.b3u6_1)=-1.3975    v(xdac.b3u6_2)=-1.44263   v(xdac.b3u6_3)=-1.47445
+ v(xdac.b3u7_1)=-1.3975    v(xdac.b3u7_2)=-1.44263   v(xdac.b3u7_3)=-1.47445
+ v(xdac.b2u0_1)=-1.3975    v(xdac.b2u0_2)=-1.44263   v(xdac.b2u0_3)=-1.47445
+ v(xdac.b2u1_1)=-1.3975    v(xdac.b2u1_2)=-1.44263   v(xdac.b2u1_3)=-1.47445
+ v(xdac.b2u2_1)=-1.3975    v(xdac.b2u2_2)=-1.44263   v(xdac.b2u2_3)=-1.47445
+ v(xdac.b2u3_1)=-1.3975    v(xdac.b2u3_2)=-1.44263   v(xdac.b2u3_3)=-1.47445
+ v(xdac.b1u0_1)=-1.3975    v(xdac.b1u0_2)=-1.44263   v(xdac.b1u0_3)=-1.47445
+ v(xdac.b1u1_1)=-1.3975    v(xdac.b1u1_2)=-1.44263   v(xdac.b1u1_3)=-1.47445
+ v(xdac.b0u0_1)=-1.3975    v(xdac.b0u0_2)=-1.44263   v(xdac.b0u0_3)=-1.47445

.control
op
wrdata loop_dc.txt v(out) i(vpl) i(vnl) i(vload) i(vprobe)
echo "hold point: OUT at $&v(out) V"

* voltage injection, from far below the dominant pole where a sound loop is
* still in phase
ac dec 40 1e-3 1e9
let out_re = real(v(out))
let out_im = imag(v(out))
let fb_re  = real(v(fb))
let fb_im  = imag(v(fb))
wrdata loop_voltage.txt out_re out_im fb_re fb_im

* current injection into the amplifier side
alter @vprobe[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1e-3 1e9
let probe_re = -real(i(vprobe))
let probe_im = -imag(i(vprobe))
wrdata loop_current.txt probe_re probe_im

* closed-loop step
tran 2n 8u 0 2n
wrdata loop_step.txt v(out)
.endc
.end
