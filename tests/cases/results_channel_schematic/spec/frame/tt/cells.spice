* The cells of bench frame
* karis_channel
.subckt karis_channel VDD VSS OUT
Xlane VDD VSS OUT karis_lane
.ends
