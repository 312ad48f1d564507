* core bias from bench sources, 250 nA each as the bias block delivers them
* {boff} lets the core bench turn OTA2's bias off; {itail} feeds gm3's tail
VDDB vddb 0 {vdd}
IBO1 vddb bo1 250n
IBF1 vddb bf1 250n
IBO2 vddb bo2 {boff}
IBF2 vddb bf2 250n
IITAIL vddb itail {itail}
