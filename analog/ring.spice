.subckt ring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg vss

* PVT AND BAND CODES ON VREG
xcode pvt1 pvt0 pvt1b pvt0b pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss pvt_driver
xband band3 band2 band1 band0 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg
+ vbp vbn vreg vss band_driver

* STAGES
* the first stage takes the last outputs crossed, which makes the one inversion of the loop
X0 n3 p3 p0 n0 vctrl vb1 vb2 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg
+ vbp vbn pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss ring_stage
X1 p0 n0 p1 n1 vctrl vb1 vb2 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg
+ vbp vbn pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss ring_stage
X2 p1 n1 p2 n2 vctrl vb1 vb2 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg
+ vbp vbn pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss ring_stage
X3 p2 n2 p3 n3 vctrl vb1 vb2 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg
+ vbp vbn pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss ring_stage

* WIRE LOADS
C0 p0 vss 4f $ wire load estimate
C1 n0 vss 4f $ wire load estimate
C2 p1 vss 4f $ wire load estimate
C3 n1 vss 4f $ wire load estimate
C4 p2 vss 4f $ wire load estimate
C5 n2 vss 4f $ wire load estimate
C6 p3 vss 4f $ wire load estimate
C7 n3 vss 4f $ wire load estimate
C8 vctrl vss 10f $ wire load estimate, control net to all 16 feed resistors
* Code and bias nets carry four times the drawn stage's own wiring on each (extracted layout,
* signoff run signoff/ring_stage.toml).
C9 pvt1_reg vss 82f $ 20.5 fF a stage drawn
C10 pvt0_reg vss 64f $ 16.1 fF a stage drawn
C11 pvt1b_reg vss 62f $ 15.6 fF a stage drawn
C12 pvt0b_reg vss 68f $ 16.9 fF a stage drawn
C13 band3_reg vss 44f $ 11.0 fF a stage drawn
C14 band2_reg vss 72f $ 18.0 fF a stage drawn
C15 band1_reg vss 90f $ 22.5 fF a stage drawn
C16 band0_reg vss 97f $ 24.4 fF a stage drawn
C17 band3b_reg vss 67f $ 16.8 fF a stage drawn
C18 band2b_reg vss 84f $ 21.0 fF a stage drawn
C19 band1b_reg vss 98f $ 24.5 fF a stage drawn
C20 band0b_reg vss 113f $ 28.2 fF a stage drawn
C21 vbp vss 140f $ 35.1 fF a stage drawn
C22 vbn vss 161f $ 40.2 fF a stage drawn
.ends ring
