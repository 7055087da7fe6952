.subckt assilo VDD VSS VREF IBIAS REF REFB PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 INJ_EN OUT
xbias VDD VSS IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ITAIL IINJ ICMP1 ICMP2 BIAS_READY tail_dac
xcore VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT assilo_core
.ends
