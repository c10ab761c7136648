* BOOLA analog top

.include boola_core.spice

.subckt boola VDDA VSSA VDDD VSSD IIN IOUT ICTRL IREF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL STROBE CMP RANGE

* bias and input conveyor
xbias VDDA VSSA IREF VBN VCN VBP VCP VREF VTIG VCAL boola_bias
xccii VDDA VSSA IIN IIN VREF VBN VCN VBP VCP SG boola_ccii
xsplit VDDA VSSA SG VBN VCN VBP VCP ZP ZN boola_split

* transimpedance and transconductance core
xcore VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUTC XP XP XN XN RANGEH RANGEB boola_core

* gain range select
xshiftrange VDDD VSSD VDDA VSSA RANGE RANGEH RANGEB boola_lsup

* trim DAC and its level shifters
xtrim VDDA VSSA IIN VBN VCN VBP VCP T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 boola_trim
xshift0 VDDD VSSD VDDA VSSA TRIM0 T0 TB0 boola_lsup
xshift1 VDDD VSSD VDDA VSSA TRIM1 T1 TB1 boola_lsup
xshift2 VDDD VSSD VDDA VSSA TRIM2 T2 TB2 boola_lsup
xshift3 VDDD VSSD VDDA VSSA TRIM3 T3 TB3 boola_lsup
xshift4 VDDD VSSD VDDA VSSA TRIM4 T4 TB4 boola_lsup
xshift5 VDDD VSSD VDDA VSSA TRIM5 T5 TB5 boola_lsup

* calibration path
xshiftcal VDDD VSSD VDDA VSSA CAL CALH CALB boola_lsup
xshiftstrobe VDDD VSSD VDDA VSSA STROBE STROBEH STROBEB boola_lsup
xcalsw VDDA VSSA OUTC IOUT RCAL VCAL CALH CALB boola_calsw
xcmp VDDA VSSA VDDD VSSD RCAL VCAL STROBEH CMP boola_cmp

* wire load estimates between the blocks that are not drawn yet
cwire_outc OUTC VSSA 40f
cwire_rcal RCAL VSSA 20f
cwire_vcal VCAL VSSA 20f

.ends
