* napquad as its Verilog-A model, with the pins of the transistor cell
* Load build/model/napquad.osdi (make model) with pre_osdi or the osdi line of .spiceinit, and include a
* parameter card that defines the model napquad_va: model/napquad_tt.mod, or the one that the model bench
* writes from the core's admittances at its corner. IREF is not modelled: the model's bias is ideal.
.subckt napquad VDD VSS EN IREF VCM VREF VO1 VO2
NQ VDD VSS EN VCM VREF VO1 VO2 napquad_va
.ends napquad
