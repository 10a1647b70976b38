.subckt ring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg vss wire=1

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
* The drawn stage's own wiring, for the schematic stage only. A bench that runs the
* extracted stage sets wire=0, since its netlist already carries this wiring.
C0 p0 vss {wire*61f} $ 60.6 fF a ring node on this stage as drawn by layout/ring_stage.py (outp 46.2, inp 14.5, signoff extract)
C1 n0 vss {wire*61f}
C2 p1 vss {wire*61f}
C3 n1 vss {wire*61f}
C4 p2 vss {wire*61f}
C5 n2 vss {wire*61f}
C6 p3 vss {wire*61f}
C7 n3 vss {wire*61f}
C9 pvt1_reg vss {wire*114f} $ four times the drawn stage, from the same extraction
C10 pvt0_reg vss {wire*101f}
C11 pvt1b_reg vss {wire*114f}
C12 pvt0b_reg vss {wire*105f}
C13 band3_reg vss {wire*77f}
C14 band2_reg vss {wire*118f}
C15 band1_reg vss {wire*146f}
C16 band0_reg vss {wire*155f}
C17 band3b_reg vss {wire*143f}
C18 band2b_reg vss {wire*156f}
C19 band1b_reg vss {wire*170f}
C20 band0b_reg vss {wire*174f}
C21 vbp vss {wire*236f}
C22 vbn vss {wire*237f}

* WIRING BETWEEN STAGES, outside the stage's drawing
C8 vctrl vss 10f $ control net to all 16 feed resistors
.ends ring
