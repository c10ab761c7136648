* BOOLA core, triode transimpedance pair and transconductor

* XP / XPG and XN / XNG are the drain loops' break pins, joined by the level above. RANGEH high (RANGEB
* low) selects the low range.
.subckt boola_core VDDA VSSA ZP ZN VTIG ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG RANGEH RANGEB

xti VSSA ZP ZN VTIG boola_ti
xgm VDDA VSSA ZP ZN ICTRL VBN VCN VBP VCP OUT XP XPG XN XNG RANGEH RANGEB boola_gm

.ends
