* napquad pins as the datasheet's port table gives them; the deck drives vdd_drive, en_drive and vref_drive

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
RL1 vo1 0 100k
CL2 vo2 0 10p
RL2 vo2 0 100k

XDUT vdd 0 en iref vcm vref vo1 vo2 napquad
