* THD at 1 kHz and output noise of the channel model
* ============================================================================
* model_thd.sp : Verilog-A channel model, tone into the load
* ============================================================================
* The model's card (.model channel_fit) and the corner's .param lines come
* first, from the model bench.

.param amplitude = {sqrt(2 * pout * rload)}
.param dvdd      = {-vdd + vdig}

vph     VPH     0  {vdd}
vnh     VNH     0  {-vdd}
vpl     VPL     0  {vlv}
vnl     VNL     0  {-vlv}
vdig    DVDD    0  {dvdd}
vhigh   HIGH    0  {dvdd}
vlow    LOW     0  {-vdd}

* code 32, unmuted, enabled and driven
nch     IN OUT 0 VPH VNH VPL VNL DVDD HIGH LOW LOW LOW LOW LOW LOW HIGH HIGH
+       channel_fit
vsig    INS     0  dc 0 ac 1 sin(0 {amplitude} 1k)
rsig    INS     IN 50
rl      OUT     0  {rload}

.control
save v(out)
tran 0.5u 2.5m 0 0.5u
wrdata model_tran.txt v(out)
delete all
noise v(out) vsig dec 20 10 30k
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
