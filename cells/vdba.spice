* vdba: degenerated transconductor driving a source follower
.subckt vdba VDD VSS P N Z W BO BF EN
XOTA VDD VSS P N Z BO EN ota_deg
XFOL VDD VSS Z W BF EN follower
.ends vdba
