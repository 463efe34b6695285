comparator input-referred noise on the sense-node network
* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
* an estimate from .noise. A transient on the sense-node network gives the LSB, the sense level,
* the integration time T and the gains to the ramp and latch nodes at hand-off (two latch pulses
* one LSB apart). For .noise the core is then cut from the network and driven from a noiseless
* source at the sense level, because the network floats in dc and the sense-node kT/C is sampled
* at reset rather than added by the comparator. The first stage is taken at its integration
* operating point (latch high, ramp nodes held at half the hand-off level by noiseless resistors)
* and its input-referred density from 10 kHz up is weighted by sinc^2(pi f T). The latch noise at
* hand-off is taken as the noise of its own nodes, and both reset kT/C terms come from .noise in
* reset. Each is referred to the input through the gain to its nodes, and all add in quadrature.

.include ../spice/excitation.sp
.include ../spice/dac.sp
.include ../spice/cdc_core.sp

.param dsens=0
.csparam half_supply={vdd/2}

Vavdd avdd 0 dc {vdd} pwl(0 0 20n {vdd})

* sensor model
.include sensor.inc

* controller outputs through 1 kOhm
* The dc values hold the network in reset with the latch high for the noise operating point. The
* transient powers up from zero in 20 ns (uic, because the operating point of the whole network
* does not always converge), opens reset at 1 us, excites at 1.5 us and pulses latch at 2 us
* (code 512) and 3 us (code 513).
Vreset reset_src 0 dc {dvdd} pwl(0 0 20n {dvdd} 1u {dvdd} 1.0002u 0)
Rreset reset_src reset 1k
Vexcite excite_src 0 dc 0 pwl(0 0 1.5u 0 1.5002u {dvdd})
Rexcite excite_src excite 1k
Vlatch latch_src 0 dc {dvdd} pwl(0 0 2u 0 2.0002u {dvdd} 2.5u {dvdd} 2.5002u 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0)
Rlatch latch_src latch 1k
Vdac9 dac9_src 0 dc {dvdd} pwl(0 0 20n {dvdd})
Rdac9 dac9_src dac9 1k
Vdac0 dac0_src 0 dc 0 pwl(0 0 2.5u 0 2.5002u {dvdd})
Rdac0 dac0_src dac0 1k
Vdac8 dac8_src 0 0
Rdac8 dac8_src dac8 1k
Vdac7 dac7_src 0 0
Rdac7 dac7_src dac7 1k
Vdac6 dac6_src 0 0
Rdac6 dac6_src dac6 1k
Vdac5 dac5_src 0 0
Rdac5 dac5_src dac5 1k
Vdac4 dac4_src 0 0
Rdac4 dac4_src dac4 1k
Vdac3 dac3_src 0 0
Rdac3 dac3_src dac3 1k
Vdac2 dac2_src 0 0
Rdac2 dac2_src dac2 1k
Vdac1 dac1_src 0 0
Rdac1 dac1_src dac1 1k
Vtrim6 trim6_src 0 0
Rtrim6 trim6_src trim6 1k
Vtrim5 trim5_src 0 0
Rtrim5 trim5_src trim5 1k
Vtrim4 trim4_src 0 0
Rtrim4 trim4_src trim4 1k
Vtrim3 trim3_src 0 0
Rtrim3 trim3_src trim3 1k
Vtrim2 trim2_src 0 0
Rtrim2 trim2_src trim2 1k
Vtrim1 trim1_src 0 0
Rtrim1 trim1_src trim1 1k
Vtrim0 trim0_src 0 0
Rtrim0 trim0_src trim0 1k
Vdrop drop_src 0 0
Rdrop drop_src drop 1k

Xexcitation avdd 0 reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd 0 reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac
Xcore avdd 0 latch drop core_p core_n decision meta cdc_core
Cdecision decision 0 5f
Cmeta meta 0 5f

* core input links, closed to the network in the transient and to the bias source for .noise
Vnoise_input link_p core_p dc 0 ac 1
Rlink_p sense_p link_p 1m noisy=0
Rlink_n sense_n core_n 1m noisy=0
Vinput_bias input_bias 0 0.2
Rinput_bias_p link_p input_bias 1e15 noisy=0
Rinput_bias_n core_n input_bias 1e15 noisy=0
Vramp_bias ramp_bias 0 0.2
Rramp_bias_p xcore.xcomparator.ramp_p ramp_bias 1e15 noisy=0
Rramp_bias_n xcore.xcomparator.ramp_n ramp_bias 1e15 noisy=0

* Sparse because KLU breaks .noise. The 1 TOhm shunts let the noise operating points converge
* with the core cut from the network, and their noise is far below the devices.
.options sparse rshunt=1e12
.save v(sense_p) v(sense_n) v(latch) v(xcore.regen)
+ v(xcore.xcomparator.ramp_p) v(xcore.xcomparator.ramp_n)
+ v(xcore.xcomparator.out_p) v(xcore.xcomparator.out_n)

.control
set num_threads=1
tran 20n 3.6u 0 5n uic

* LSB and sense level
meas tran sense_p_code512 find v(sense_p) at=1.99u >> measures.log
meas tran sense_n_code512 find v(sense_n) at=1.99u >> measures.log
meas tran sense_p_code513 find v(sense_p) at=2.99u >> measures.log
meas tran sense_n_code513 find v(sense_n) at=2.99u >> measures.log
let input_code512 = sense_p_code512 - sense_n_code512
let input_code513 = sense_p_code513 - sense_n_code513
let lsb = input_code512 - input_code513
let sense_level = (sense_p_code512 + sense_n_code512) / 2

* hand-off at each pulse
meas tran regen_first when v(xcore.regen)=$&half_supply rise=1 >> measures.log
meas tran regen_second when v(xcore.regen)=$&half_supply rise=2 >> measures.log
meas tran ramp_p_first find v(xcore.xcomparator.ramp_p) at=$&regen_first >> measures.log
meas tran ramp_n_first find v(xcore.xcomparator.ramp_n) at=$&regen_first >> measures.log
meas tran ramp_p_second find v(xcore.xcomparator.ramp_p) at=$&regen_second >> measures.log
meas tran ramp_n_second find v(xcore.xcomparator.ramp_n) at=$&regen_second >> measures.log
meas tran out_p_first find v(xcore.xcomparator.out_p) at=$&regen_first >> measures.log
meas tran out_n_first find v(xcore.xcomparator.out_n) at=$&regen_first >> measures.log
meas tran out_p_second find v(xcore.xcomparator.out_p) at=$&regen_second >> measures.log
meas tran out_n_second find v(xcore.xcomparator.out_n) at=$&regen_second >> measures.log
let handoff = (ramp_p_first + ramp_n_first) / 2
let gain_stage1 = abs((ramp_p_first - ramp_n_first - ramp_p_second + ramp_n_second) / lsb)
let gain_latch = abs((out_p_first - out_n_first - out_p_second + out_n_second) / lsb)

* integration time from the ramp slope between 20 and 80 % of the hand-off level
let ramp_low = 0.2 * handoff
let ramp_high = 0.8 * handoff
meas tran ramp_low_time when v(xcore.xcomparator.ramp_p)=$&ramp_low rise=1 >> measures.log
meas tran ramp_high_time when v(xcore.xcomparator.ramp_p)=$&ramp_high rise=1 >> measures.log
let integration = (ramp_high_time - ramp_low_time) / 0.6
let ramp_hold = handoff / 2

* first stage while integrating
save all
alter rlink_p = 1e15
alter rlink_n = 1e15
alter vinput_bias dc = $&sense_level
alter rinput_bias_p = 1m
alter rinput_bias_n = 1m
alter vramp_bias dc = $&ramp_hold
alter rramp_bias_p = 1e3
alter rramp_bias_n = 1e3
op
let held = abs(v(avdd) - 2 * $&half_supply) lt 0.01 and v(xcore.xcomparator.tail) - v(xcore.xcomparator.ramp_p) gt 0.1
setplot tran1
noise v(xcore.xcomparator.ramp_p, xcore.xcomparator.ramp_n) vnoise_input dec 40 1e4 1e11
setplot noise1
let x = pi * frequency * tran1.integration
let weighted = inoise_spectrum^2 * (sin(x) / x)^2
let stage1_power = integ(weighted)
let stage1_total = sqrt(stage1_power[length(stage1_power) - 1])
setplot tran1
let stage1 = noise1.stage1_total

* reset kT/C of the ramp nodes and the latch nodes
alter rramp_bias_p = 1e15
alter rramp_bias_n = 1e15
alter vlatch dc = 0
noise v(xcore.xcomparator.ramp_p, xcore.xcomparator.ramp_n) vnoise_input dec 40 1e4 1e12
setplot tran1
let ramp_ktc = noise4.onoise_total
noise v(xcore.xcomparator.out_p, xcore.xcomparator.out_n) vnoise_input dec 40 1e4 1e12
setplot tran1
let latch_ktc = noise6.onoise_total

let latch = latch_ktc / gain_latch
let ktc = sqrt((ramp_ktc / gain_stage1)^2 + latch^2)
let total = sqrt(stage1^2 + latch^2 + ktc^2)

* A failed operating point turns silently into a transient one, so no figure is printed unless
* the supply and the input pair were where they should be.
if op1.held
echo comparator noise is an estimate from .noise and not from a transient noise run
let lsb_uv = lsb * 1e6
let noise_stage1_uv = stage1 * 1e6
let noise_latch_uv = latch * 1e6
let noise_ktc_uv = ktc * 1e6
let noise_lsb_rms = total / lsb
let integration_ns = integration * 1e9
print noise_lsb_rms noise_stage1_uv noise_latch_uv noise_ktc_uv lsb_uv
print gain_stage1 gain_latch integration_ns
else
echo noise operating point failed, no figures
end
.endc
.end
