# tcam_cell: gate contacts too close to the pull-ups

In the redraw the two cross-coupling gate contacts were first put at the centre of the
gap between the pull-downs and the pull-ups, 0.305 um from each. Magic's full rules
found 20 errors "poly contact spacing to P-diffusion < 0.235um (licon.9 + psdm.5a)" and
16 li.3 errors. A poly contact may come within 0.19 um of n diffusion, but the p+ implant
around the pull-ups pushes it to 0.235 um from p diffusion. The two rows that carry X and
XB to the gate contacts are placed from the contact row, so they moved up with it, and the
row over the pull-ups came within 0.14 um of the VDD contact's li.

The contact row is now 0.275 um above the pull-downs (0.19 um plus half a contact), which
leaves 0.25 um to the pull-ups in the 0.61 um gap. Both crossing rows and the source
contacts take their heights from that row, and the drawing is clean at every pull-up
width tried.
