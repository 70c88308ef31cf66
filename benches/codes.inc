* TEXLO code drivers, shared by the decks that drive the macro's code inputs: each bit is
* bit*V(vdd18) (architecture: code inputs are CMOS levels of VDD18). The bench's parameters
* fc (frequency code, 0..1023) and sc (slope code, 0..31) choose the bits.
Efc9 fc9 0 vdd18 0 {floor(fc/512)-2*floor(fc/1024)}
Efc8 fc8 0 vdd18 0 {floor(fc/256)-2*floor(fc/512)}
Efc7 fc7 0 vdd18 0 {floor(fc/128)-2*floor(fc/256)}
Efc6 fc6 0 vdd18 0 {floor(fc/64)-2*floor(fc/128)}
Efc5 fc5 0 vdd18 0 {floor(fc/32)-2*floor(fc/64)}
Efc4 fc4 0 vdd18 0 {floor(fc/16)-2*floor(fc/32)}
Efc3 fc3 0 vdd18 0 {floor(fc/8)-2*floor(fc/16)}
Efc2 fc2 0 vdd18 0 {floor(fc/4)-2*floor(fc/8)}
Efc1 fc1 0 vdd18 0 {floor(fc/2)-2*floor(fc/4)}
Efc0 fc0 0 vdd18 0 {floor(fc/1)-2*floor(fc/2)}
Esc4 sc4 0 vdd18 0 {floor(sc/16)-2*floor(sc/32)}
Esc3 sc3 0 vdd18 0 {floor(sc/8)-2*floor(sc/16)}
Esc2 sc2 0 vdd18 0 {floor(sc/4)-2*floor(sc/8)}
Esc1 sc1 0 vdd18 0 {floor(sc/2)-2*floor(sc/4)}
Esc0 sc0 0 vdd18 0 {floor(sc/1)-2*floor(sc/2)}
* the codes in force, readable as voltages by the control sections
Vfcode fcode_v 0 {fc}
Vscode scode_v 0 {sc}
