* Pins of known capacitance, each with a resistor to half the supply, so a pin's static current
* flips sign with its state: 2 fF on CLK and 3 fF on D, each with 5 Mohm. Q follows D, as a flop's
* Q does in the bench's static runs.
.subckt node_settle__leaky_pins_1 CLK D VGND VNB VPB VPWR Q
emid mid VGND VPWR VGND 0.5
cclk CLK VGND 2f
rclk CLK mid 5meg
cd D VGND 3f
rd D mid 5meg
eq Q VGND D VGND 1
.ends

* The same pins without their resistors
.subckt node_settle__tight_pins_1 CLK D VGND VNB VPB VPWR Q
cclk CLK VGND 2f
cd D VGND 3f
eq Q VGND D VGND 1
.ends
