* pulse-width codes, one per LO frequency for every corner
* A deck drives dly0 (LSB) to dly2 with the binary digits of its code, at 0 V or vdd, for example:
*   .param code = {flo < codesplit ? code470 : code698}
*   .param bit0 = {code - 2*floor(code/2)}
*   vdly0 dly0 0 {vdd*bit0}
* The codes follow the datasheet's section "Delay code", chosen by the width at ss_cold and the rejection at
* ff_hot together: code 2 up to 680 MHz and code 3 at 698 MHz.
.param code470 = 2 code698 = 3 codesplit = 689e6
