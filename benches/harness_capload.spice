* napquad pins as the datasheet gives them, with 10 pF alone on each output (a high-impedance input)

* supply, i(vsup) is the current drawn from the pin
VSUP vdd vdd_drive 0

* enable through 1k
REN en_drive en 1k

* reference current from a 100 MOhm source
IREF vdd iref {iref}
RIREF vdd iref 100meg

* common mode through 1k, 100 pF at the pin
VCMS vcm_drive 0 {vcm}
RCM vcm_drive vcm 1k
CCM vcm 0 100p

* amplitude reference through 10k
RREF vref_drive vref 10k

* output loads
CL1 vo1 0 10p
CL2 vo2 0 10p

XDUT vdd 0 en iref vcm vref vo1 vo2 napquad
