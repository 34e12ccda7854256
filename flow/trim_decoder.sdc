# Constraints of the trim decoder
current_design trim_decoder

# TRIM and EN come from a register bank in the SoC, whose clock the macro never sees. We time the
# decoder against a virtual clock of 10 ns (100 MHz), a bus clock that the kit's 1.2 V cells reach
# with margin, so that any slower bank is covered too.
create_clock -name bank_clock -period 10

# The inputs get 40% of the period for the register's clock-to-output and the wire from the SoC
# to the macro. Their earliest change is taken at the clock edge, with 1 ns edges as on the pins.
set_input_delay -max 4 -clock bank_clock [all_inputs]
set_input_delay -min 0 -clock bank_clock [all_inputs]
set_input_transition 1 [all_inputs]

# SEL drives the gate of one ladder switch (200 um by 0.13 um, about 0.3 pF when on) over a short
# wire, and HIGH the 2 um by 0.5 um hv NMOS gate of the mode level shifter (a few fF) over a longer
# one, so the same load covers both. Neither holds state, so only the setup side gets a budget.
set_output_delay -max 2 -clock bank_clock [all_outputs]
set_output_delay -min 0 -clock bank_clock [all_outputs]
set_load 0.35 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
