cdc_core decisions on small inputs of both signs

.include ../spice/cdc_core.sp

.csparam half_supply={vdd/2}

Vavdd avdd 0 pwl(0 0 20n {vdd})

* sense nodes
* Each sits at the sense level after excitation (0.19 avdd) behind 10 kOhm and 4.5 pF, so that
* kickback from the input pair lands on about the capacitance of the real network. The
* difference steps 0.1 us after each latch pulse and settles over 9 time constants.
.param level={0.19 * vdd}
Vin_p in_p 0 pwl(0 {level} 0.6u {level} 0.6002u {level + 1e-3} 1.6u {level + 1e-3} 1.6002u {level - 1e-3}
+ 2.6u {level - 1e-3} 2.6002u {level + 0.25e-3} 3.6u {level + 0.25e-3} 3.6002u {level - 0.25e-3}
+ 4.6u {level - 0.25e-3} 4.6002u {level + 10e-3} 5.6u {level + 10e-3} 5.6002u {level - 10e-3})
Vin_n in_n 0 pwl(0 {level} 0.6u {level} 0.6002u {level - 1e-3} 1.6u {level - 1e-3} 1.6002u {level + 1e-3}
+ 2.6u {level + 1e-3} 2.6002u {level - 0.25e-3} 3.6u {level - 0.25e-3} 3.6002u {level + 0.25e-3}
+ 4.6u {level + 0.25e-3} 4.6002u {level - 10e-3} 5.6u {level - 10e-3} 5.6002u {level + 10e-3})
Rin_p in_p sense_p 10k
Rin_n in_n sense_n 10k
Csense_p sense_p 0 4.5p
Csense_n sense_n 0 4.5p

* latch pulses from 1 us every 1 us, 0.5 us long, dvdd logic through 1 kOhm
Vlatch latch_src 0 pulse(0 {dvdd} 1u 0.2n 0.2n 0.5u 1u 6)
Rlatch latch_src latch 1k

* drop joined to meta as in the analog top
Xcore avdd 0 latch meta sense_p sense_n decision meta cdc_core
Cdecision decision 0 5f
Cmeta meta 0 5f

.control
set num_threads=1
save v(decision) v(meta)
define sample(x, t, at) mean(x * (t ge at - 1n) * (t le at + 1n)) / mean((t ge at - 1n) * (t le at + 1n))
tran 1n 7u 0 1n uic

* Decision and meta are read just before each pulse ends, where the controller samples them.
* The inputs are +2, -2, +0.5, -0.5, +20 and -20 mV, so the decisions alternate from 1.
let faults = 0
let pulse = 0
while pulse < 6
  let at = 1.49u + pulse * 1u
  let decided = sample(v(decision), time, at) gt half_supply
  let flagged = sample(v(meta), time, at) gt half_supply
  let expected = 1 - pulse % 2
  let faults = faults + (decided ne expected) + flagged
  let pulse = pulse + 1
end
let decision_faults = faults
print decision_faults
.endc

.end
