# bandwidth_narrow_window, attempt 1: the fine path held to the window top

The fine mirror got twice the diode and fine-leg fingers at half the current a
finger and half the source resistance, so that NF stays 0.13 V higher at the slow
window top and the fine path's input NMOS stays in saturation there. That NMOS
went from 1 um to 0.5 um long, which lifts its gain at the window bottom, and the
main and wide pumps' master current from 12 to 13 fingers of IB_CP with 85 in
place of 90 kOhm (13/12 of both parts).

On the schematic ring at slow, band 23, Kvco from 0.694 to 0.744 V went from 204
to 253 MHz/V and from the window bottom from 238 to 263 MHz/V (scratch decks of
the ring alone, one transient a VCTRL point). The pump bench read 5.99 to 7.55 uA
over the corners and ends (pump_current, 4.5 to 8 uA).

The model bench on the extracted ring read 0.433 MHz at slow at the window top
(0.446 at the bottom, 0.472 at the lock point), against 0.297 before, and 0.629
at tt and 0.675 at fast at their least. The row asks 0.48 MHz. At tt the narrow
bandwidth at band centre reads 0.647 MHz against its 0.7 MHz ceiling.

Run: `make model-params` of 2026-12-22 (signoff sim signoff/robgear.toml model
--corner tt,slow,fast) on the ring drawn from this schematic; the parameters are
in model/params/. Kept: it is the committed design.
