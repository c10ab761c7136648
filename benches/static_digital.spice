* Static logic inputs through 500 Ohm: trim code, gain range, normal mode, comparator idle

vtrim5 DTRIM5 0 {vddd * trim5}
vtrim4 DTRIM4 0 {vddd * trim4}
vtrim3 DTRIM3 0 {vddd * trim3}
vtrim2 DTRIM2 0 {vddd * trim2}
vtrim1 DTRIM1 0 {vddd * trim1}
vtrim0 DTRIM0 0 {vddd * trim0}
vrange DRANGE 0 {vddd * range}
vcal DCAL 0 0
vstrobe DSTROBE 0 0
rtrim5 DTRIM5 TRIM5 500
rtrim4 DTRIM4 TRIM4 500
rtrim3 DTRIM3 TRIM3 500
rtrim2 DTRIM2 TRIM2 500
rtrim1 DTRIM1 TRIM1 500
rtrim0 DTRIM0 TRIM0 500
rrange DRANGE RANGE 500
rcal DCAL CAL 500
rstrobe DSTROBE STROBE 500
