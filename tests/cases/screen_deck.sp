screen deck: a bench deck as the screen bench reads it
.param vdd=1.8
.include ../spice/write_deck.spice
vdd VDD 0 {vdd}
.end
