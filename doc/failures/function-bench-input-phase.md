# function bench: inputs changed in the high phase

The generated function bench first moved every input half a low phase before the
clock's rising edge of the next cycle, which put the change in the middle of the
previous high phase. A write was then cut short and row 15 ended as don't-cares,
so every search matched. The inputs now change in the middle of the low phase, as
the macro requires.
