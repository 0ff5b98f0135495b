* Wake-up with the sequencer driving pd and fc, shared by both versions' benches

* fast-charge length in clock cycles of 31.25 ns, 0 to 15
.param count=2
.param treset=20n twake=100n

* supplies, the logic drivers have their own
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}

* 32 MHz clock with 100 ps edges, reset released at treset, wake raised at twake
* d_cosim's outputs are low at the operating point, so the amplifier starts on until reset
* raises pd. The deck's reset_down_ns checks that it is down before the enable edge.
vclk clk 0 pulse(0 {vdd} 0 100p 100p {15.625n - 100p} 31.25n)
vrst rst_n 0 pwl(0 0 {treset} 0 {treset + 100p} {vdd})
vwake wake 0 pwl(0 0 {twake} 0 {twake + 100p} {vdd})

* count as constant levels, most significant bit first
vcnt3 cnt3 0 {vdd * (floor(count / 8) - 2 * floor(count / 16))}
vcnt2 cnt2 0 {vdd * (floor(count / 4) - 2 * floor(count / 8))}
vcnt1 cnt1 0 {vdd * (floor(count / 2) - 2 * floor(count / 4))}
vcnt0 cnt0 0 {vdd * (count - 2 * floor(count / 2))}

* sequencer in Icarus, compiled by `make rtl`
* one input vector (clk rst_n wake count[3:0]) and one output vector (pd fc), in the order of
* the module's ports, each vector most significant bit first
ain [clk rst_n wake cnt3 cnt2 cnt1 cnt0] [d_clk d_rst_n d_wake d_cnt3 d_cnt2 d_cnt1 d_cnt0]
+ seq_in
.model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
aseq [d_clk d_rst_n d_wake d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pd d_fc] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"]
+ delay=100p
aout [d_pd d_fc] [pdin fcin] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* the kit's buffers to the macro's pins
xbpd pdcore pdin vdl 0 sg13g2_buf_4
xbfc fc fcin vdl 0 sg13g2_buf_4

* -30 dBm tone from 50 ohm, starting with the wake request
vsig sig 0 0 sin(0 20m 2.44g {twake})
rsrc sig rfin 50
rload rfout 0 50
cpadi rfin 0 100f
cpado rfout 0 100f

* gear integration, the trapezoidal rule rings on the coils
* ngspice drops trtol from 7 to 1 when code models are present, which halves the step through
* the tone and doubles the run; xtrtol keeps the tolerance of the wakeup bench
.options method=gear reltol=1e-4 xtrtol=7

* the deck writes wakeup.txt with its own inner nets
.csparam count_set={count}
.save v(rfout) v(pdcore) v(fc) v(wake) v(vdd)
.control
set wr_singlescale
set wr_vecnames
tran 10p 2.25u 0 20p
let vhalf = v(vdd)[0] / 2
* each figure below uses its measures, so a measure that fails voids the run
* fc is measured by the post step instead, because at count 0 it never rises
meas tran t_wake when v(wake)=$&vhalf rise=1
meas tran t_pd when v(pdcore)=$&vhalf fall=1
* wake at 100 ns is taken at 125 and 156.25 ns, so pd falls at 187.5 ns
let wake_to_pd_ns = (t_pd - t_wake) * 1e9
let fc_count = count_set
print wake_to_pd_ns
print fc_count
.endc
