* Reset and release sequencer for the bias-scheme study

* A thermometer of eight flip-flops counts clock periods from the start.  The
* outputs drive the switches of synapse_study through DAC bridges, each with
* its complement.  The release of the integrating node is not clocked: it
* happens at the first PEAK edge after T8, so that it falls on a positive peak
* of the input exactly.
*
* T2  multiplier gate and bootstrap nodes released (RG low)
* T3  IN connected to Y1 (YIN high), so X moves off XREF only after the
*     bootstrap switches are open
* T4  integrating node moved from XREF to VREF (RX low, MV high)
* T8  release armed, MV falls and ZC rises at the next PEAK edge; until then
*     the Z copy goes to the node's run level, not through the node's switches
.subckt sequencer clk peak rg rgb rx rxb mv mvb yin yinb zc zcb level=1.8

* inputs
abridge [clk peak] [dclk dpeak] input_bridge
.model input_bridge adc_bridge(in_low={0.3*level} in_high={0.7*level})

* thermometer
ahigh high logic_high
.model logic_high d_pullup
a1 high dclk null null t1 t1n stage
a2 t1 dclk null null t2 t2n stage
a3 t2 dclk null null t3 t3n stage
a4 t3 dclk null null t4 t4n stage
a5 t4 dclk null null t5 t5n stage
a6 t5 dclk null null t6 t6n stage
a7 t6 dclk null null t7 t7n stage
a8 t7 dclk null null t8 t8n stage
.model stage d_dff(ic=0 clk_delay=1n set_delay=1n reset_delay=1n)

* release on the first PEAK edge once armed
arelease t8 dpeak null null released releasedn stage
amove [t4 releasedn] moving move_gate
.model move_gate d_and(rise_delay=1n fall_delay=1n)
amoven moving movingn inverter
.model inverter d_inverter(rise_delay=1n fall_delay=1n)

* switch drive
aout [t2n t2 t4n t4 moving movingn t3 t3n released releasedn] [rg rgb rx rxb mv mvb yin yinb zc zcb] output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={level} t_rise=1n t_fall=1n)
.ends sequencer
