* ----------------------------------------------------------------------------
* pigota_model.spice  Verilog-A model in the place of the IP
* ----------------------------------------------------------------------------
* The model card pigota_fit holds one corner's fitted parameters. The model
* testbench writes it into each corner's run folder. CC_SLOW is left open,
* because the model's mode input follows BIAS_FAST alone.
.subckt pigota VDD VSS INP INN OUTP OUTN VOCM IREF BIAS_FAST CC_SLOW

* With the model's inputs a pure capacitance, the PMOS reset switches stall
* the transient in reset ("timestep too small") at some corners. A 50 ohm
* series resistor, whose pole with Cin lies near 60 GHz, avoids it.
RIP    INP   IP    50
RIN    INN   IN    50
NVA    VDD VSS IP IN OUTP OUTN VOCM IREF BIAS_FAST  pigota_fit
.ends pigota
