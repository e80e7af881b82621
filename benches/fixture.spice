* Bench fixture of wing-tune, included by every bench deck after it sets its sources (hand-written).
*
* The deck defines, before including this file:
*   venx   enx   0 ...   en as driven by a 1.8 V CMOS gate (100 ps edges)
*   vbandx bandx 0 ...   band, likewise
*   vvtx   vtx   0 ...   the loop filter's voltage for vtune
* This file adds what every bench shares:
*   - the supply {vdd} through 0.1 Ohm of package and grid (the IP's current is i(vsup));
*   - iref: an ideal 100 uA source with 1 MOhm and 1 pF beside it (the synthesizer's mirror output),
*     current into the pin measured by vsiref;
*   - en and band through 500 Ohm (a logic driver's output), vtune through 2 kOhm (the loop filter);
*   - the device xdut (top cell wing_tune) and its next stage, the divider input (divider_load),
*     fed from a supply of its own so that the IP's power excludes it.

vsup vsx 0 {vdd}
rsup vsx vdd 0.1

iiref 0 irx 100u
rirx irx 0 1meg
cirx irx 0 1p
vsiref irx iref 0

ren enx en 500
rband bandx band 500
rvt vtx vtune 2k

xdut vdd 0 iref en band vtune outp outn wing_tune

vsdiv vddiv 0 {vdd}
xdiv outp outn gp gn vddiv 0 divider_load
