* BOOLA core, triode transimpedance pair and transconductor

* XP and XPG are the P side's drain-loop break pins, joined by the level above
.subckt boola_core VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG

xti VSSA ZP ZN VTIG boola_ti
xgm VDDA VSSA ZP ZN ICTRL VBN VCN VBP VCP OUT XP XPG boola_gm

.ends
