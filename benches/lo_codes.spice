* pulse-width codes, one per LO frequency for every corner
* The codes follow the datasheet's section "Delay code", chosen by the width at ss_cold and the rejection at
* ff_hot together: code 2 at both band edges.
.param code470 = 2 code698 = 2 codesplit = 689e6

* binary digits of the deck's code
* A deck sets code, and one with a fixed code drives dly0 (LSB) to dly2 at 0 V or vdd from bit0 to
* bit2. ngspice orders .param lines by what they use, so the deck may set code after this file.
.param bit2 = {floor(code/4)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
