* BOOLA core, triode transimpedance pair and transconductor

* XP / XPG and XN / XNG are the drain loops' break pins, joined by the level above
.subckt boola_core VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG

xti VSSA ZP ZN VTIG boola_ti
xgm VDDA VSSA ZP ZN ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG boola_gm

.ends
