* ============================================================================
* startup.sp : bias start-up time after enable
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies ramp over 10 us, ENA rises at 30 us on the sequencer rail
* ----------------------------------------------------------------------------
.param tramp = 10u
.param tena  = 30u
.csparam tena = {tena}
.csparam vdig = {vdig}

vph   vph  0    pwl(0 0 {tramp} {vdd})
vnh   vnh  0    pwl(0 0 {tramp} {-vdd})
vdig  dvdd vnh  pwl(0 0 {tramp} {vdig})
vena  enas vnh  pwl(0 0 {tena} 0 {tena + 5n} {vdig})
rena  enas ena  100

xls   ena enah enahb dvdd vph vnh lsup

* ----------------------------------------------------------------------------
* Bias, outputs into the rails
* ----------------------------------------------------------------------------
xbias enah enahb ibs1 ibdrv ibho ibcmp ibdac vph vnh 0 bias
* each output into the diode-connected input device of its consumer
xd1   ibs1  ibs1  vph vph sg13_hv_pmos w=8u l=4u ng=1 m=1
xd2   ibdrv ibdrv vph vph sg13_hv_pmos w=8u l=4u ng=1 m=1
xd3   ibho  ibho  vph vph sg13_hv_pmos w=8u l=4u ng=1 m=1
xd4   ibcmp ibcmp vph vph sg13_hv_pmos w=10u l=2u ng=1 m=1
xd5   ibdac ibdac vnh vnh sg13_hv_nmos w=1u l=40u ng=1 m=1

.control
set num_threads=1
tran 20n 130u

* The reference current is read as the voltage over RB, so the settled
* value at the end of the run stands for the nominal current. A crossing is
* the first sample past its threshold, found by adding 1 s to every sample
* short of it.
let vref    = v(xbias.nr) - v(vnh)
let late    = time gt 125u
let vfinal  = mean(vref * late) / mean(late)
let venable = v(ena) - v(vnh)
let tenable = vecmin(time + 1 - (venable gt vdig / 2))
let thalf   = vecmin(time + 1 - ((vref gt vfinal / 2) and (time gt tena)))
let t_start_us = (thalf - tenable) * 1e6

* about 65 mV when running, so below 20 mV the bias never started
if vfinal lt 20m
  echo "bias reference did not start"
else
  echo "t_start_us = $&t_start_us"
end
.endc
.end
