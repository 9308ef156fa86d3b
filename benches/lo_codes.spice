* pulse-width codes, one per LO frequency for every corner
* A deck drives dly0 (LSB) to dly2 with the binary digits of its code, at 0 V or vdd, for example:
*   .param code = {flo < 584e6 ? code470 : code698}
*   .param bit0 = {code - 2*floor(code/2)}
*   vdly0 dly0 0 {vdd*bit0}
.param code470 = 3 code698 = 3
