# Tail mirror drew more than twice its current

## Cause

The first preamp tail was one sg13_lv_nmos of 28/4 um on vbn, meant to carry 14 bias units of 2/4 um. It drew 16.9 uA at tt instead of about 7 uA. The unit sits near weak inversion (gm/ID about 15), where a few millivolts of threshold shift change the current by tens of percent, and the kit's model gives a wide device a lower threshold than a 2 um one. The same effect changed the bias current by a third when the degenerated side of the beta multiplier went from two 8 um devices to eight 2 um devices.

## Fix

Every device on vbn, in the bias generator and in every sink that mirrors it, is built from whole 2/4 um units repeated as instances. The preamp tail became eight units (later sixteen at half the unit current, see the note on the preamp tail's headroom), and the input pair uses the same 2/4 um finger so that its current density is a known multiple of the unit's. Note that the gm/ID tables stay valid across widths (fT and ID/W at fixed gm/ID move by about 3 % from 1 to 2 um), but the current at a fixed VGS does not.
