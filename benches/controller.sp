Controller bench: SAR sequence and metastable-then-set through d_cosim

.include controller_cosim.inc

* Supply and stimuli
* Conversion j starts at the rising clock edge T(j) = 4.5 us + 16 us * j.
* One more start pulse falls inside conversion 5 and must be ignored.
Vdvdd dvdd 0 {dvdd}

Vclk clk_source 0 PULSE(0 {dvdd} 0.5u 0.2n 0.2n 0.4998u 1u)
Rclk clk_source clk 1k

Vrst_n rst_n_source 0 PWL(0 0 2.25u 0 2.2502u {dvdd} 138.75u {dvdd} 138.7502u 0
+ 140.75u 0 140.7502u {dvdd})
Rrst_n rst_n_source rst_n 1k

Vstart start_source 0 PWL(0 0
+ 4.25u 0 4.2502u {dvdd} 4.75u {dvdd} 4.7502u 0
+ 20.25u 0 20.2502u {dvdd} 20.75u {dvdd} 20.7502u 0
+ 36.25u 0 36.2502u {dvdd} 36.75u {dvdd} 36.7502u 0
+ 52.25u 0 52.2502u {dvdd} 52.75u {dvdd} 52.7502u 0
+ 68.25u 0 68.2502u {dvdd} 68.75u {dvdd} 68.7502u 0
+ 84.25u 0 84.2502u {dvdd} 84.75u {dvdd} 84.7502u 0
+ 89.25u 0 89.2502u {dvdd} 89.75u {dvdd} 89.7502u 0
+ 100.25u 0 100.2502u {dvdd} 100.75u {dvdd} 100.7502u 0
+ 116.25u 0 116.2502u {dvdd} 116.75u {dvdd} 116.7502u 0
+ 132.25u 0 132.2502u {dvdd} 132.75u {dvdd} 132.7502u 0
+ 148.25u 0 148.2502u {dvdd} 148.75u {dvdd} 148.7502u 0)
Rstart start_source start 1k

* Stand-in for the analog side
* The input of each conversion is given in LSB as millivolts on target, and the stand-in
* comparator keeps a bit while the input lies above the trial code.
Vtarget target 0 PWL(0 0.3503
+ 18.5u 0.3503 18.501u 0.9507 34.5u 0.9507 34.501u 1.0236 50.5u 1.0236 50.501u 0.0004
+ 66.5u 0.0004 66.501u 0.6004 82.5u 0.6004 82.501u 0.1235 98.5u 0.1235 98.501u 0.8002
+ 114.5u 0.8002 114.501u 0.3002 130.5u 0.3002 130.501u 0.4505 146.5u 0.4505 146.501u 0.7005)

Btrial trial 0 V = 512*u(v(dac9)-{dvdd/2}) + 256*u(v(dac8)-{dvdd/2})
+ + 128*u(v(dac7)-{dvdd/2}) + 64*u(v(dac6)-{dvdd/2}) + 32*u(v(dac5)-{dvdd/2})
+ + 16*u(v(dac4)-{dvdd/2}) + 8*u(v(dac3)-{dvdd/2}) + 4*u(v(dac2)-{dvdd/2})
+ + 2*u(v(dac1)-{dvdd/2}) + u(v(dac0)-{dvdd/2})
Bcompare compare 0 V = {dvdd} * u(1000*v(target) - v(trial))
Rdecision compare decision 1k
Cdecision decision 0 0.2p

* Forced metastable decisions
* The window covers decision 4 of conversion 4, decision 10 of conversion 6 and decision 1
* of conversion 7, and the flag follows latch inside it as the detector output would.
Vwindow window 0 PWL(0 0
+ 73.75u 0 73.751u 1 74.75u 1 74.751u 0
+ 111.75u 0 111.751u 1 112.75u 1 112.751u 0
+ 118.75u 0 118.751u 1 119.75u 1 119.751u 0)
Bflag flag 0 V = {dvdd} * u(v(latch)-{dvdd/2}) * u(v(window)-0.5)
Rmeta flag meta 1k
Cmeta meta 0 0.2p

* Controller
Xcontroller dvdd clk rst_n start decision meta reset excite latch
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done decisions3 decisions2 decisions1 decisions0 mts controller

.control
save dvdd rst_n latch reset excite done mts trial
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ decisions3 decisions2 decisions1 decisions0
tran 5n 165u
linearize
let step = 5n
let half = mean(v(dvdd))/2

* Words and edges
let code_word = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+ + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+ + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let count_word = 8*(v(decisions3) gt half) + 4*(v(decisions2) gt half)
+ + 2*(v(decisions1) gt half) + (v(decisions0) gt half)
let dac_word = floor(v(trial) + 0.5)
let mts_bit = v(mts) gt half
let done_bit = v(done) gt half
let reset_bit = v(reset) gt half
let excite_bit = v(excite) gt half
let latch_bit = v(latch) gt half

let points = length(time)
let edge_time = time[1,points-1]
let latch_rise = (latch_bit[1,points-1] - latch_bit[0,points-2]) gt 0.5
let done_rise = (done_bit[1,points-1] - done_bit[0,points-2]) gt 0.5
let reset_fall = (reset_bit[0,points-2] - reset_bit[1,points-1]) gt 0.5

* Expected results
* Conversion 8 is cut by rst_n, so its result registers must read zero afterwards.
compose code_expected values 350 950 1023 0 576 123 801 512 0 700
compose count_expected values 10 10 10 10 4 10 10 1 0 10
compose mts_expected values 0 0 0 0 1 0 1 1 0 0
compose pulses_expected values 10 10 10 10 4 10 10 1 4 10

let code_seen = vector(10)
let count_seen = vector(10)
let mts_seen = vector(10)
let done_cycle_min = 100
let done_cycle_max = 0
let faults = 0

* Conversion checks
let j = 0
while j < 10
  let start_time = 4.5u + 16u*j
  let window_in = (edge_time ge start_time) and (edge_time lt start_time + 15.9u)
  let result_index = floor((start_time + 12.5u)/step + 0.5)

  let code_seen[j] = code_word[result_index]
  let count_seen[j] = count_word[result_index]
  let mts_seen[j] = mts_bit[result_index]
  if code_seen[j] <> code_expected[j]
    let faults = faults + 1
  end
  if count_seen[j] <> count_expected[j]
    let faults = faults + 1
  end
  if mts_seen[j] <> mts_expected[j]
    let faults = faults + 1
  end

  let pulses = mean(latch_rise and window_in)*length(window_in)
  if pulses <> pulses_expected[j]
    let faults = faults + 1
  end
  let conversions = mean(reset_fall and window_in)*length(window_in)
  if conversions <> 1
    let faults = faults + 1
  end

  if j <> 8
    let done_edges = mean(done_rise and window_in)*length(window_in)
    if done_edges <> 1
      let faults = faults + 1
    end
    let done_time = mean((done_rise and window_in)*edge_time)*length(window_in)
    let done_cycle = (done_time - start_time)/1u
    if abs(done_cycle - 12) > 0.01
      let faults = faults + 1
    end
    if done_cycle < done_cycle_min
      let done_cycle_min = done_cycle
    end
    if done_cycle > done_cycle_max
      let done_cycle_max = done_cycle
    end

    let early = floor((start_time + 0.9u)/step)
    let sampling = floor((start_time + 1.25u)/step)
    let excited = floor((start_time + 1.75u)/step)
    let searching = floor((start_time + 11.9u)/step)
    let finished = floor((start_time + 12.25u)/step)
    if reset_bit[early] <> 1 or excite_bit[early] <> 0 or dac_word[early] <> 512
      let faults = faults + 1
    end
    if reset_bit[sampling] <> 0 or excite_bit[sampling] <> 0 or dac_word[sampling] <> 512
      let faults = faults + 1
    end
    if reset_bit[excited] <> 0 or excite_bit[excited] <> 1
      let faults = faults + 1
    end
    if reset_bit[searching] <> 0 or excite_bit[searching] <> 1 or done_bit[searching] <> 0
      let faults = faults + 1
    end
    if reset_bit[finished] <> 1 or excite_bit[finished] <> 0 or dac_word[finished] <> 512
      let faults = faults + 1
    end
  end
  let j = j + 1
end

* Outputs while rst_n is held low, from time 0 and in conversion 8
let held = ((time ge 0.1u) and (time lt 2.2u)) or ((time ge 138.8u) and (time lt 140.7u))
let reset_low = mean(held*(1 - reset_bit))*length(held)
let excite_high = mean(held*excite_bit)*length(held)
let latch_high = mean(held*latch_bit)*length(held)
let dac_off = mean(held*(dac_word ne 512))*length(held)
let code_set = mean(held*(code_word ne 0))*length(held)
let done_high = mean(held*done_bit)*length(held)
let count_set = mean(held*(count_word ne 0))*length(held)
let mts_high = mean(held*mts_bit)*length(held)
let reset_faults = (reset_low gt 0) + (excite_high gt 0) + (latch_high gt 0) + (dac_off gt 0)
+ + (code_set gt 0) + (done_high gt 0) + (count_set gt 0) + (mts_high gt 0)
let faults = faults + reset_faults

* The start pulse inside conversion 5 must not start another conversion before conversion 6.
let late_window = (edge_time ge 86u) and (edge_time lt 100u)
let late_conversions = mean(reset_fall and late_window)*length(late_window)
let faults = faults + late_conversions

* Figures
let value = code_seen[0]
echo "code_350p3 = $&value"
let value = code_seen[1]
echo "code_950p7 = $&value"
let value = code_seen[2]
echo "code_1023p6 = $&value"
let value = code_seen[3]
echo "code_0p4 = $&value"
let value = code_seen[5]
echo "code_123p5 = $&value"
let value = code_seen[9]
echo "code_700p5 = $&value"
let value = code_seen[4]
echo "meta_at_4_code = $&value"
let value = count_seen[4]
echo "meta_at_4_decisions = $&value"
let value = mts_seen[4]
echo "meta_at_4_mts = $&value"
let value = code_seen[6]
echo "meta_at_10_code = $&value"
let value = count_seen[6]
echo "meta_at_10_decisions = $&value"
let value = mts_seen[6]
echo "meta_at_10_mts = $&value"
let value = code_seen[7]
echo "meta_at_1_code = $&value"
let value = count_seen[7]
echo "meta_at_1_decisions = $&value"
let value = mts_seen[7]
echo "meta_at_1_mts = $&value"
echo "done_cycle_min = $&done_cycle_min"
echo "done_cycle_max = $&done_cycle_max"
echo "late_start_conversions = $&late_conversions"
echo "reset_output_faults = $&reset_faults"
echo "controller_faults = $&faults"
.endc

.end
