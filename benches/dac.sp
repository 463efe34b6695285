DAC and excitation bench, static codes and trims on the sensor model

.include ../spice/excitation.sp
.include ../spice/dac.sp

.param dsens=0

* supplies
Vavdd avdd 0 {vdd}
Vavss avss 0 0

* sensor model, 2 pF + d/2 on p and 2 pF - d/2 on n
.include sensor.inc

* comparator input load estimate
Ccomp_p sense_p avss 20f
Ccomp_n sense_n avss 20f

Xexcitation avdd avss reset excite drive_p drive_n sense_p sense_n excitation
Xdac avdd avss reset excite dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 sense_p sense_n dac

* controls through 1 kOhm with 0.2 ns edges
* First frame at trim 0: reset opens at 1 us, excite at 1.5 us, then codes 512, 513, 511, 512,
* 31, 32, 1023 every 0.5 us, and code 0 held from 5.5 to 17.5 us for leakage. Then five short
* frames every 3.5 us from 17.5 us at trims -1, 31, 32, -60 and 60, each with codes 512, 0, 1023.
Vreset reset_src 0 pwl(0 {dvdd} 1u {dvdd} 1.0002u 0 17.5u 0 17.5002u {dvdd} 18.5u {dvdd} 18.5002u 0 21u 0 21.0002u {dvdd} 22u {dvdd} 22.0002u 0 24.5u 0 24.5002u {dvdd} 25.5u {dvdd} 25.5002u 0 28u 0 28.0002u {dvdd} 29u {dvdd} 29.0002u 0 31.5u 0 31.5002u {dvdd} 32.5u {dvdd} 32.5002u 0)
Rreset reset_src reset 1k
Vexcite excite_src 0 pwl(0 0 1.5u 0 1.5002u {dvdd} 17.5u {dvdd} 17.5002u 0 19u 0 19.0002u {dvdd} 21u {dvdd} 21.0002u 0 22.5u 0 22.5002u {dvdd} 24.5u {dvdd} 24.5002u 0 26u 0 26.0002u {dvdd} 28u {dvdd} 28.0002u 0 29.5u 0 29.5002u {dvdd} 31.5u {dvdd} 31.5002u 0 33u 0 33.0002u {dvdd})
Rexcite excite_src excite 1k
Vdac9 dac9_src 0 pwl(0 {dvdd} 3u {dvdd} 3.0002u 0 3.5u 0 3.5002u {dvdd} 4u {dvdd} 4.0002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 17.5u 0 17.5002u {dvdd} 20u {dvdd} 20.0002u 0 20.5u 0 20.5002u {dvdd} 23.5u {dvdd} 23.5002u 0 24u 0 24.0002u {dvdd} 27u {dvdd} 27.0002u 0 27.5u 0 27.5002u {dvdd} 30.5u {dvdd} 30.5002u 0 31u 0 31.0002u {dvdd} 34u {dvdd} 34.0002u 0 34.5u 0 34.5002u {dvdd})
Rdac9 dac9_src dac9 1k
Vdac8 dac8_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac8 dac8_src dac8 1k
Vdac7 dac7_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac7 dac7_src dac7 1k
Vdac6 dac6_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac6 dac6_src dac6 1k
Vdac5 dac5_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 4.5u 0 4.5002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac5 dac5_src dac5 1k
Vdac4 dac4_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 4u 0 4.0002u {dvdd} 4.5u {dvdd} 4.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac4 dac4_src dac4 1k
Vdac3 dac3_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 4u 0 4.0002u {dvdd} 4.5u {dvdd} 4.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac3 dac3_src dac3 1k
Vdac2 dac2_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 4u 0 4.0002u {dvdd} 4.5u {dvdd} 4.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac2 dac2_src dac2 1k
Vdac1 dac1_src 0 pwl(0 0 3u 0 3.0002u {dvdd} 3.5u {dvdd} 3.5002u 0 4u 0 4.0002u {dvdd} 4.5u {dvdd} 4.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac1 dac1_src dac1 1k
Vdac0 dac0_src 0 pwl(0 0 2.5u 0 2.5002u {dvdd} 3.5u {dvdd} 3.5002u 0 4u 0 4.0002u {dvdd} 4.5u {dvdd} 4.5002u 0 5u 0 5.0002u {dvdd} 5.5u {dvdd} 5.5002u 0 20.5u 0 20.5002u {dvdd} 21u {dvdd} 21.0002u 0 24u 0 24.0002u {dvdd} 24.5u {dvdd} 24.5002u 0 27.5u 0 27.5002u {dvdd} 28u {dvdd} 28.0002u 0 31u 0 31.0002u {dvdd} 31.5u {dvdd} 31.5002u 0 34.5u 0 34.5002u {dvdd})
Rdac0 dac0_src dac0 1k
Vtrim6 trim6_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 21u {dvdd} 21.0002u 0 28u 0 28.0002u {dvdd} 31.5u {dvdd} 31.5002u 0)
Rtrim6 trim6_src trim6 1k
Vtrim5 trim5_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 21u {dvdd} 21.0002u 0 24.5u 0 24.5002u {dvdd} 28u {dvdd} 28.0002u 0 31.5u 0 31.5002u {dvdd})
Rtrim5 trim5_src trim5 1k
Vtrim4 trim4_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 24.5u {dvdd} 24.5002u 0 31.5u 0 31.5002u {dvdd})
Rtrim4 trim4_src trim4 1k
Vtrim3 trim3_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 24.5u {dvdd} 24.5002u 0 31.5u 0 31.5002u {dvdd})
Rtrim3 trim3_src trim3 1k
Vtrim2 trim2_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 24.5u {dvdd} 24.5002u 0 28u 0 28.0002u {dvdd})
Rtrim2 trim2_src trim2 1k
Vtrim1 trim1_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 24.5u {dvdd} 24.5002u 0)
Rtrim1 trim1_src trim1 1k
Vtrim0 trim0_src 0 pwl(0 0 17.5u 0 17.5002u {dvdd} 24.5u {dvdd} 24.5002u 0)
Rtrim0 trim0_src trim0 1k

* sample instants, held as breakpoints so that every sample falls on a time point
Vsample sample_mark 0 pwl(0 0 1.6u 0 2.49u 0 2.99u 0 3.49u 0 3.99u 0 4.49u 0 4.99u 0 5.1u 0 5.49u 0 5.99u 0 17.49u 0 19.99u 0 23.49u 0 26.99u 0 30.49u 0 33.99u 0)

.control
set num_threads=1
save v(sense_p) v(sense_n) v(xdac.lsb_p) v(xdac.lsb_n) v(avdd)
define sample(x, t, at) mean(x * (t ge at - 0.5n) * (t le at + 0.5n)) / mean((t ge at - 0.5n) * (t le at + 0.5n))
define lowest(x, t, t1, t2) vecmin(x + 10 * ((t lt t1) + (t gt t2)))
define highest(x, t, t1, t2) vecmax(x - 10 * ((t lt t1) + (t gt t2)))

* d = 0
tran 2n 35u 0 50n
let vd = v(sense_p) - v(sense_n)

* steps and settling in LSB
let lsb = sample(vd, time, 2.49u) - sample(vd, time, 2.99u)
let lsb_mv = 1000 * lsb
let step_511_512_lsb = (sample(vd, time, 3.49u) - sample(vd, time, 3.99u)) / lsb
let step_31_32_lsb = (sample(vd, time, 4.49u) - sample(vd, time, 4.99u)) / lsb
let excite_settle_lsb = abs(sample(vd, time, 1.6u) - sample(vd, time, 2.49u)) / lsb
let dac_settle_lsb = abs(sample(vd, time, 5.1u) - sample(vd, time, 5.49u)) / lsb

* Equivalent codes are interpolated between codes 0 and 1023, where the sense-node difference
* is linear in the code.
let vd_zero = sample(vd, time, 5.99u)
let code_d0 = 1023 * vd_zero / (vd_zero - sample(vd, time, 5.49u))

* drift over 11.5 us at code 0, the full-scale difference between the sense nodes
let leak_lsb = (sample(vd, time, 17.49u) - vd_zero) / lsb

* sense-node levels
let sense_level_v = (sample(v(sense_p), time, 2.49u) + sample(v(sense_n), time, 2.49u)) / 2
let sense_excite_min_v = min(lowest(v(sense_p), time, 1.5u, 2u), lowest(v(sense_n), time, 1.5u, 2u))

* trim steps at the sign carry and at the 32 carry, and the range from -60 to 60
let trim_step_lsb = (sample(vd, time, 2.49u) - sample(vd, time, 19.99u)) / lsb
let trim_carry_lsb = (sample(vd, time, 26.99u) - sample(vd, time, 23.49u)) / lsb
let trim_range_lsb = (sample(vd, time, 33.99u) - sample(vd, time, 30.49u)) / lsb

* LSB-node extremes at trims -60 and 60, codes 512, 0 and 1023
let lsb_low_p = min(lowest(v(xdac.lsb_p), time, 29.01u, 31.5u), lowest(v(xdac.lsb_p), time, 32.51u, 35u))
let lsb_low_n = min(lowest(v(xdac.lsb_n), time, 29.01u, 31.5u), lowest(v(xdac.lsb_n), time, 32.51u, 35u))
let lsb_high_p = max(highest(v(xdac.lsb_p), time, 29.01u, 31.5u), highest(v(xdac.lsb_p), time, 32.51u, 35u))
let lsb_high_n = max(highest(v(xdac.lsb_n), time, 29.01u, 31.5u), highest(v(xdac.lsb_n), time, 32.51u, 35u))
let lsb_node_min_v = min(lsb_low_p, lsb_low_n)
let lsb_node_max_v = max(lsb_high_p, lsb_high_n)
let lsb_node_top_margin_v = sample(v(avdd), time, 33.99u) - lsb_node_max_v

print lsb_mv step_511_512_lsb step_31_32_lsb trim_step_lsb trim_carry_lsb trim_range_lsb
print lsb_node_min_v lsb_node_max_v lsb_node_top_margin_v sense_level_v sense_excite_min_v
print code_d0 excite_settle_lsb dac_settle_lsb leak_lsb

* d = +1 pF and -1 pF, first frame up to code 0
alterparam dsens=1p
reset
tran 2n 6.1u 0 50n
let vd = v(sense_p) - v(sense_n)
let code_plus_1pf = 1023 * sample(vd, time, 5.99u) / (sample(vd, time, 5.99u) - sample(vd, time, 5.49u))

* sense nodes at the first trial, code 512
let trial_low = min(sample(v(sense_p), time, 2.49u), sample(v(sense_n), time, 2.49u))
let trial_high = max(sample(v(sense_p), time, 2.49u), sample(v(sense_n), time, 2.49u))
set code_plus = "$&code_plus_1pf"
set trial_low_plus = "$&trial_low"
set trial_high_plus = "$&trial_high"
print code_plus_1pf

alterparam dsens=-1p
reset
tran 2n 6.1u 0 50n
let vd = v(sense_p) - v(sense_n)
let code_minus_1pf = 1023 * sample(vd, time, 5.99u) / (sample(vd, time, 5.99u) - sample(vd, time, 5.49u))
let trial_low = min(sample(v(sense_p), time, 2.49u), sample(v(sense_n), time, 2.49u))
let trial_high = max(sample(v(sense_p), time, 2.49u), sample(v(sense_n), time, 2.49u))
let first_trial_min_v = min(trial_low, $trial_low_plus)
let first_trial_max_v = max(trial_high, $trial_high_plus)
let code_span = $code_plus - code_minus_1pf
print code_minus_1pf code_span first_trial_min_v first_trial_max_v
.endc

.end
