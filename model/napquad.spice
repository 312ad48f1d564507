* napquad as its Verilog-A model, with the pins of the transistor cell
* Load build/model/napquad.osdi (make model) with pre_osdi or the osdi line of .spiceinit, and include a
* parameter card that defines the model napquad_va: model/napquad_tt.mod, or the one that the model bench
* writes from the core's admittances at its corner. The model's bias is ideal, so IREF only sees a load
* that sits near the bias block's diode voltage.
.subckt napquad VDD VSS EN IREF VCM VREF VO1 VO2
NQ VDD VSS EN VCM VREF VO1 VO2 napquad_va
RIREF IREF VSS 500k
.ends napquad
