* ----------------------------------------------------------------------------
* pigota_model.spice  Verilog-A model in the place of the IP
* ----------------------------------------------------------------------------
* The model card pigota_fit holds one corner's fitted parameters. The model
* testbench writes it into each corner's run folder. CC_SLOW is left open,
* because the model's mode input follows BIAS_FAST alone.
.subckt pigota VDD VSS INP INN OUTP OUTN VOCM IREF BIAS_FAST CC_SLOW
NVA    VDD VSS INP INN OUTP OUTN VOCM IREF BIAS_FAST  pigota_fit
.ends pigota


* With the model in the unity-gain reset the transient can still stall
* ("timestep too small") at fast_cold. A 1 Tohm shunt from every node to
* ground avoids it; only the model's run reads this card.
.option rshunt=1e12
