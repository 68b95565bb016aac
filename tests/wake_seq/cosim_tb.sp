* cosim_tb: one wake-up of the Verilated sequencer, POR_N at 20 us, PD_N at 50 us, QSEL at 140 us
.include $ROOT/spice/wake_seq_cosim.sp

.param vdd_logic=1.2
.param tclk={1/32768}

vddl vddl 0 {vdd_logic}
vclk clk 0 pulse(0 {vdd_logic} 1u 10n 10n {tclk/2-10n} {tclk})
vpd pd_n 0 pwl(0 0 50u 0 50.01u {vdd_logic})
vqsel qsel 0 pwl(0 0 140u 0 140.01u {vdd_logic})
vpor por_n 0 pwl(0 0 20u 0 20.01u {vdd_logic})

xseq clk pd_n qsel por_n ready boost qsel_int vddl 0 wake_seq_cosim
+ vth={vdd_logic/2} vhi={vdd_logic}

.control
set num_threads=1
* 100 ns maximum step resolves every 10 ns edge; about 13k points.
tran 100n 1.2m 0 100n
* Edge times at mid-rail (0.6 V of 1.2 V).
meas tran t_pd when v(pd_n)=0.6 rise=1
meas tran t_ready when v(ready)=0.6 rise=1
meas tran t_boost_rise when v(boost)=0.6 rise=1
meas tran t_boost_fall when v(boost)=0.6 fall=1
meas tran t_qsel when v(qsel_int)=0.6 rise=1
* Count the CLK rises after the PD_N rise and before each output edge
* (an output follows its CLK rise by a few ns).  CLK rises 40 times.
let n_ready = 0
let n_boost_rise = 0
let n_boost_fall = 0
let n_qsel = 0
let k = 1
while k <= 40
  unlet t_clk
  meas tran t_clk when v(clk)=0.6 rise=$&k
  if t_clk > t_pd
    if t_clk < t_ready
      let n_ready = n_ready + 1
    end
    if t_clk < t_boost_rise
      let n_boost_rise = n_boost_rise + 1
    end
    if t_clk < t_boost_fall
      let n_boost_fall = n_boost_fall + 1
    end
    if t_clk < t_qsel
      let n_qsel = n_qsel + 1
    end
  end
  let k = k + 1
end
let boost_fall_us = t_boost_fall * 1e6
echo "ready_clocks = $&n_ready"
echo "boost_rise_clocks = $&n_boost_rise"
echo "boost_clocks = $&n_boost_fall"
echo "qsel_clocks = $&n_qsel"
echo "boost_fall_us = $&boost_fall_us"
quit
.endc
.end
