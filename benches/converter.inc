* whole-converter fixture: supplies, sensor pair, chip-side sources, controller and analog top
.include ../spice/cdc_analog.sp
.include controller_cosim.inc

.param dsens=0
.param trim_bit6=0 trim_bit5=0 trim_bit4=0 trim_bit3=0 trim_bit2=0 trim_bit1=0 trim_bit0=0

* A node voltage tolerance of 10 uV, not 1 uV, saves about 2% of the Newton iterations of a conversion
* and leaves its code, decisions, flag, energy and idle current as they were at -0.5 and -0.25 pF.
.option vntol=1e-5

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* sensor pair with pads and series resistance
.include sensor.inc

* chip-side bit clock, reset and start, each from a driver of about 1 kOhm into its wire
* The clock stops low after its 14th pulse, once done has risen at 13.5 us. The controller gates
* its state clock while idle, so later edges move no analog node and would only cost time steps.
Vclk clk_drive 0 pulse(0 {dvdd} 0.5u 0.5n 0.5n 0.4995u 1u 14)
Rclk clk_drive clk 1k
Cclk clk 0 10f
Vrst rst_drive 0 pwl(0 0 0.25u 0 0.2505u {dvdd})
Rrst rst_drive rst_n 1k
Crst rst_n 0 10f
Vstart start_drive 0 pwl(0 0 0.8u 0 0.8005u {dvdd} 1.8u {dvdd} 1.8005u 0)
Rstart start_drive start 1k
Cstart start 0 10f

* static trim from the chip's register, two's complement
Vtrim6 trim6_drive 0 dc {dvdd*trim_bit6}
Vtrim5 trim5_drive 0 dc {dvdd*trim_bit5}
Vtrim4 trim4_drive 0 dc {dvdd*trim_bit4}
Vtrim3 trim3_drive 0 dc {dvdd*trim_bit3}
Vtrim2 trim2_drive 0 dc {dvdd*trim_bit2}
Vtrim1 trim1_drive 0 dc {dvdd*trim_bit1}
Vtrim0 trim0_drive 0 dc {dvdd*trim_bit0}
Rtrim6 trim6_drive trim6 1k
Rtrim5 trim5_drive trim5 1k
Rtrim4 trim4_drive trim4 1k
Rtrim3 trim3_drive trim3 1k
Rtrim2 trim2_drive trim2 1k
Rtrim1 trim1_drive trim1 1k
Rtrim0 trim0_drive trim0 1k

Xcontroller dvdd clk rst_n start decision meta reset excite latch dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done decisions3 decisions2 decisions1 decisions0 mts
+ controller

Xanalog avdd 0 reset excite latch dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 drive_p drive_n sense_p sense_n decision meta cdc_analog

.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(done) v(decisions3) v(decisions2) v(decisions1) v(decisions0) v(mts) i(vavdd)

* supply levels for the .control section
.csparam analog_supply = {vdd}
.csparam digital_supply = {dvdd}
