* A MIM on the top level after the cell
.subckt kairel_dummy BL PL DWL VSS
XCmid    storage  PL  cap_cmim  w=7.947u  l=7.947u
.ends kairel_dummy

XCtop    storage  PL  cap_cmim  w=8u  l=8u
