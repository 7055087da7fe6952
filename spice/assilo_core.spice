.subckt assilo_core VDD VSS VREF ITAIL IINJ ICMP1 ICMP2 BIAS_READY REF REFB INJ_EN PD OUT
xcaps VSS VREF C1 C2 RST1 RST2 timing_caps
xcompare1 VDD VSS C1 VREF ICMP1 PD TRIP1_N comparator
xcompare2 VDD VSS C2 VREF ICMP2 PD TRIP2_N comparator
xlatch VDD VSS TRIP2_N TRIP1_N PD Q QB OUT sr_latch
xsteer VDD VSS ITAIL Q QB PD BIAS_READY C1 C2 RST1 RST2 steering
xinject VDD VSS IINJ REF REFB INJ_EN PD C1 C2 injection_pair
.ends
