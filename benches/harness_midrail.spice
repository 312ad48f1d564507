* napquad pins with VCM made from the supply: VDD/2 from a divider (1 kOhm) and VREF = VCM + 0.2 V
* The deck drives vdd_drive and en_drive.

* supply, i(vsup) is the current drawn from the pin
VSUP vdd vdd_drive 0

* enable through 1k
REN en_drive en 1k

* reference current from a 100 MOhm source
IREF vdd iref {iref}
RIREF vdd iref 100meg

* common mode from a 2k/2k divider on the supply, 100 pF at the pin
RCMT vdd_drive vcm 2k
RCMB vcm 0 2k
CCM vcm 0 100p

* amplitude reference 0.2 V above the common mode, through 10k
VREFS vref_drive vcm 0.2
RREF vref_drive vref 10k

* output loads
CL1 vo1 0 10p
RL1 vo1 0 100k
CL2 vo2 0 10p
RL2 vo2 0 100k

XDUT vdd 0 en iref vcm vref vo1 vo2 napquad
