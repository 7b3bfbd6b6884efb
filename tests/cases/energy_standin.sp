* Stand-in column with known charges for the energy bench's measures
*---------------------------------------------------------------------------
* Each input pin is 10 fF, VDD draws 1 uA through 1.2 MOhm, and DOUT reads
* 0 in the first measured read and 1 in the second.
.subckt cresa_column A0 A1 A2 A3 WE D SEN LE DOUT VDD VSS d0=0 d15=0
ca0   A0   VSS  10f
ca1   A1   VSS  10f
ca2   A2   VSS  10f
ca3   A3   VSS  10f
cwe   WE   VSS  10f
cd    D    VSS  10f
csen  SEN  VSS  10f
cle   LE   VSS  10f
rvdd  VDD  VSS  1.2meg
vdout DOUT VSS  pwl(0 1.2 11n 1.2 11.1n 0 17n 0 17.1n 1.2)
.ends cresa_column
