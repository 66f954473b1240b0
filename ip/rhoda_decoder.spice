*==============================================================================
* rhoda_decoder.spice   Thermometer decoder with matched binary paths
*==============================================================================
.subckt rhoda_decoder D0 D1 D2 D3 D4 D5 D6 D7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18
+ TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 TB8 TB9 TB10 TB11 TB12 TB13 TB14 TB15 TB16 TB17 TB18
+ VDDD VSS

*---- input inverters, NBi = not Di -------------------------------------------
XF0 NB0 D0 VDDD VSS sg13g2_inv_1
XF1 NB1 D1 VDDD VSS sg13g2_inv_1
XF2 NB2 D2 VDDD VSS sg13g2_inv_1
XF3 NB3 D3 VDDD VSS sg13g2_inv_1
XF4 NB4 D4 VDDD VSS sg13g2_inv_1
XF5 NB5 D5 VDDD VSS sg13g2_inv_1
XF6 NB6 D6 VDDD VSS sg13g2_inv_1
XF7 NB7 D7 VDDD VSS sg13g2_inv_1

*---- bit lines ---------------------------------------------------------------
* Every path from a D pin to Ti has six gates. D4 and D5 enter the chain at stage A, D6 at B
* and D7 at C, so their lines carry one, two and three gates.
XL0  BL0 NB0 VDDD VSS      sg13g2_inv_2    $ 15 inputs, about 40 fF
XL1  BL1 NB1 VDDD VSS      sg13g2_inv_2
XL2  BL2 NB2 VDDD VSS      sg13g2_inv_2
XL3  BL3 NB3 VDDD VSS      sg13g2_inv_2
XL4  U0  NB4 VDDD VSS      sg13g2_inv_2
XL5  U1  NB5 VDDD VSS      sg13g2_inv_2
XL6A P6  NB6 VDDD VDDD VSS sg13g2_nand2_1
XL6  NU2 P6  VDDD VSS      sg13g2_inv_2
XL7A P7  NB7 VDDD VDDD VSS sg13g2_nand2_1
XL7B Q7  P7  VDDD VDDD VSS sg13g2_nand2_1
XL7  U3  Q7  VDDD VSS      sg13g2_inv_2

*---- binary cells T0..T3, three NAND2 tied high ------------------------------
XB0A H0 BL0 VDDD VDDD VSS sg13g2_nand2_1  $ the chain's depth and load
XB0B G0 H0  VDDD VDDD VSS sg13g2_nand2_1
XB0C F0 G0  VDDD VDDD VSS sg13g2_nand2_1
XB1A H1 BL1 VDDD VDDD VSS sg13g2_nand2_1
XB1B G1 H1  VDDD VDDD VSS sg13g2_nand2_1
XB1C F1 G1  VDDD VDDD VSS sg13g2_nand2_1
XB2A H2 BL2 VDDD VDDD VSS sg13g2_nand2_1
XB2B G2 H2  VDDD VDDD VSS sg13g2_nand2_1
XB2C F2 G2  VDDD VDDD VSS sg13g2_nand2_1
XB3A H3 BL3 VDDD VDDD VSS sg13g2_nand2_1
XB3B G3 H3  VDDD VDDD VSS sg13g2_nand2_1
XB3C F3 G3  VDDD VDDD VSS sg13g2_nand2_1

*---- thermometer cells T4..T18 -----------------------------------------------
* T(3+k) = (D[7:4] >= k) in the parallel-output form of the 4-to-15 decoder (Morozov and
* Yenuchenko, "Digital-to-analog converters with unary and segmented architectures"). From
* the LSB up, c(j) = u(j) AND c(j-1) where bit j of k is 1 and u(j) OR c(j-1) where it is 0,
* with c0 = u0 for odd k and 1 for even k. The gates invert, so stage A gives not c1, stage B
* gives c2 (AND as NOR2, OR as NAND2) and stage C gives not c3.
* T4: k = 1 (0001b)
XT4A  H4  U1  U0   VDDD VSS sg13g2_nor2_1
XT4B  G4  NU2 H4   VDDD VSS sg13g2_nand2_1
XT4C  F4  U3  G4   VDDD VSS sg13g2_nor2_1
* T5: k = 2 (0010b)
XT5A  H5  U1  VDDD VDDD VSS sg13g2_nand2_1
XT5B  G5  NU2 H5   VDDD VSS sg13g2_nand2_1
XT5C  F5  U3  G5   VDDD VSS sg13g2_nor2_1
* T6: k = 3 (0011b)
XT6A  H6  U1  U0   VDDD VSS sg13g2_nand2_1
XT6B  G6  NU2 H6   VDDD VSS sg13g2_nand2_1
XT6C  F6  U3  G6   VDDD VSS sg13g2_nor2_1
* T7: k = 4 (0100b)
XT7A  H7  U1  VDDD VDDD VSS sg13g2_nor2_1
XT7B  G7  NU2 H7   VDDD VSS sg13g2_nor2_1
XT7C  F7  U3  G7   VDDD VSS sg13g2_nor2_1
* T8: k = 5 (0101b)
XT8A  H8  U1  U0   VDDD VSS sg13g2_nor2_1
XT8B  G8  NU2 H8   VDDD VSS sg13g2_nor2_1
XT8C  F8  U3  G8   VDDD VSS sg13g2_nor2_1
* T9: k = 6 (0110b)
XT9A  H9  U1  VDDD VDDD VSS sg13g2_nand2_1
XT9B  G9  NU2 H9   VDDD VSS sg13g2_nor2_1
XT9C  F9  U3  G9   VDDD VSS sg13g2_nor2_1
* T10: k = 7 (0111b)
XT10A H10 U1  U0   VDDD VSS sg13g2_nand2_1
XT10B G10 NU2 H10  VDDD VSS sg13g2_nor2_1
XT10C F10 U3  G10  VDDD VSS sg13g2_nor2_1
* T11: k = 8 (1000b)
XT11A H11 U1  VDDD VDDD VSS sg13g2_nor2_1
XT11B G11 NU2 H11  VDDD VSS sg13g2_nand2_1
XT11C F11 U3  G11  VDDD VSS sg13g2_nand2_1
* T12: k = 9 (1001b)
XT12A H12 U1  U0   VDDD VSS sg13g2_nor2_1
XT12B G12 NU2 H12  VDDD VSS sg13g2_nand2_1
XT12C F12 U3  G12  VDDD VSS sg13g2_nand2_1
* T13: k = 10 (1010b)
XT13A H13 U1  VDDD VDDD VSS sg13g2_nand2_1
XT13B G13 NU2 H13  VDDD VSS sg13g2_nand2_1
XT13C F13 U3  G13  VDDD VSS sg13g2_nand2_1
* T14: k = 11 (1011b)
XT14A H14 U1  U0   VDDD VSS sg13g2_nand2_1
XT14B G14 NU2 H14  VDDD VSS sg13g2_nand2_1
XT14C F14 U3  G14  VDDD VSS sg13g2_nand2_1
* T15: k = 12 (1100b)
XT15A H15 U1  VDDD VDDD VSS sg13g2_nor2_1
XT15B G15 NU2 H15  VDDD VSS sg13g2_nor2_1
XT15C F15 U3  G15  VDDD VSS sg13g2_nand2_1
* T16: k = 13 (1101b)
XT16A H16 U1  U0   VDDD VSS sg13g2_nor2_1
XT16B G16 NU2 H16  VDDD VSS sg13g2_nor2_1
XT16C F16 U3  G16  VDDD VSS sg13g2_nand2_1
* T17: k = 14 (1110b)
XT17A H17 U1  VDDD VDDD VSS sg13g2_nand2_1
XT17B G17 NU2 H17  VDDD VSS sg13g2_nor2_1
XT17C F17 U3  G17  VDDD VSS sg13g2_nand2_1
* T18: k = 15 (1111b)
XT18A H18 U1  U0   VDDD VSS sg13g2_nand2_1
XT18B G18 NU2 H18  VDDD VSS sg13g2_nor2_1
XT18C F18 U3  G18  VDDD VSS sg13g2_nand2_1

*---- outputs, Ti = not Fi, TBi = not Ti --------------------------------------
XO0   T0   F0  VDDD VSS sg13g2_inv_1
XOB0  TB0  T0  VDDD VSS sg13g2_inv_1
XO1   T1   F1  VDDD VSS sg13g2_inv_1
XOB1  TB1  T1  VDDD VSS sg13g2_inv_1
XO2   T2   F2  VDDD VSS sg13g2_inv_1
XOB2  TB2  T2  VDDD VSS sg13g2_inv_1
XO3   T3   F3  VDDD VSS sg13g2_inv_1
XOB3  TB3  T3  VDDD VSS sg13g2_inv_1
XO4   T4   F4  VDDD VSS sg13g2_inv_1
XOB4  TB4  T4  VDDD VSS sg13g2_inv_1
XO5   T5   F5  VDDD VSS sg13g2_inv_1
XOB5  TB5  T5  VDDD VSS sg13g2_inv_1
XO6   T6   F6  VDDD VSS sg13g2_inv_1
XOB6  TB6  T6  VDDD VSS sg13g2_inv_1
XO7   T7   F7  VDDD VSS sg13g2_inv_1
XOB7  TB7  T7  VDDD VSS sg13g2_inv_1
XO8   T8   F8  VDDD VSS sg13g2_inv_1
XOB8  TB8  T8  VDDD VSS sg13g2_inv_1
XO9   T9   F9  VDDD VSS sg13g2_inv_1
XOB9  TB9  T9  VDDD VSS sg13g2_inv_1
XO10  T10  F10 VDDD VSS sg13g2_inv_1
XOB10 TB10 T10 VDDD VSS sg13g2_inv_1
XO11  T11  F11 VDDD VSS sg13g2_inv_1
XOB11 TB11 T11 VDDD VSS sg13g2_inv_1
XO12  T12  F12 VDDD VSS sg13g2_inv_1
XOB12 TB12 T12 VDDD VSS sg13g2_inv_1
XO13  T13  F13 VDDD VSS sg13g2_inv_1
XOB13 TB13 T13 VDDD VSS sg13g2_inv_1
XO14  T14  F14 VDDD VSS sg13g2_inv_1
XOB14 TB14 T14 VDDD VSS sg13g2_inv_1
XO15  T15  F15 VDDD VSS sg13g2_inv_1
XOB15 TB15 T15 VDDD VSS sg13g2_inv_1
XO16  T16  F16 VDDD VSS sg13g2_inv_1
XOB16 TB16 T16 VDDD VSS sg13g2_inv_1
XO17  T17  F17 VDDD VSS sg13g2_inv_1
XOB17 TB17 T17 VDDD VSS sg13g2_inv_1
XO18  T18  F18 VDDD VSS sg13g2_inv_1
XOB18 TB18 T18 VDDD VSS sg13g2_inv_1

*---- load equalisers, 15 inputs on every line --------------------------------
* Each dummy is its own NAND2 with the other input low, because the kit's cell subcircuits
* take no m.
XDU0_0  DUM0_0  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_1  DUM0_1  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_2  DUM0_2  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_3  DUM0_3  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_4  DUM0_4  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_5  DUM0_5  U0  VSS VDDD VSS sg13g2_nand2_1
XDU0_6  DUM0_6  U0  VSS VDDD VSS sg13g2_nand2_1
XDB0_0  DUM1_0  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_1  DUM1_1  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_2  DUM1_2  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_3  DUM1_3  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_4  DUM1_4  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_5  DUM1_5  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_6  DUM1_6  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_7  DUM1_7  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_8  DUM1_8  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_9  DUM1_9  BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_10 DUM1_10 BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_11 DUM1_11 BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_12 DUM1_12 BL0 VSS VDDD VSS sg13g2_nand2_1
XDB0_13 DUM1_13 BL0 VSS VDDD VSS sg13g2_nand2_1
XDB1_0  DUM2_0  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_1  DUM2_1  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_2  DUM2_2  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_3  DUM2_3  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_4  DUM2_4  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_5  DUM2_5  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_6  DUM2_6  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_7  DUM2_7  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_8  DUM2_8  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_9  DUM2_9  BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_10 DUM2_10 BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_11 DUM2_11 BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_12 DUM2_12 BL1 VSS VDDD VSS sg13g2_nand2_1
XDB1_13 DUM2_13 BL1 VSS VDDD VSS sg13g2_nand2_1
XDB2_0  DUM3_0  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_1  DUM3_1  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_2  DUM3_2  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_3  DUM3_3  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_4  DUM3_4  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_5  DUM3_5  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_6  DUM3_6  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_7  DUM3_7  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_8  DUM3_8  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_9  DUM3_9  BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_10 DUM3_10 BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_11 DUM3_11 BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_12 DUM3_12 BL2 VSS VDDD VSS sg13g2_nand2_1
XDB2_13 DUM3_13 BL2 VSS VDDD VSS sg13g2_nand2_1
XDB3_0  DUM4_0  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_1  DUM4_1  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_2  DUM4_2  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_3  DUM4_3  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_4  DUM4_4  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_5  DUM4_5  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_6  DUM4_6  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_7  DUM4_7  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_8  DUM4_8  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_9  DUM4_9  BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_10 DUM4_10 BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_11 DUM4_11 BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_12 DUM4_12 BL3 VSS VDDD VSS sg13g2_nand2_1
XDB3_13 DUM4_13 BL3 VSS VDDD VSS sg13g2_nand2_1

*---- wires to the rhoda_lsl inputs, 40 um of Metal2 --------------------------
CWT0  T0   VSS 5f
CWB0  TB0  VSS 5f
CWT1  T1   VSS 5f
CWB1  TB1  VSS 5f
CWT2  T2   VSS 5f
CWB2  TB2  VSS 5f
CWT3  T3   VSS 5f
CWB3  TB3  VSS 5f
CWT4  T4   VSS 5f
CWB4  TB4  VSS 5f
CWT5  T5   VSS 5f
CWB5  TB5  VSS 5f
CWT6  T6   VSS 5f
CWB6  TB6  VSS 5f
CWT7  T7   VSS 5f
CWB7  TB7  VSS 5f
CWT8  T8   VSS 5f
CWB8  TB8  VSS 5f
CWT9  T9   VSS 5f
CWB9  TB9  VSS 5f
CWT10 T10  VSS 5f
CWB10 TB10 VSS 5f
CWT11 T11  VSS 5f
CWB11 TB11 VSS 5f
CWT12 T12  VSS 5f
CWB12 TB12 VSS 5f
CWT13 T13  VSS 5f
CWB13 TB13 VSS 5f
CWT14 T14  VSS 5f
CWB14 TB14 VSS 5f
CWT15 T15  VSS 5f
CWB15 TB15 VSS 5f
CWT16 T16  VSS 5f
CWB16 TB16 VSS 5f
CWT17 T17  VSS 5f
CWB17 TB17 VSS 5f
CWT18 T18  VSS 5f
CWB18 TB18 VSS 5f
.ends rhoda_decoder
