# Pins of apus_ctl side by side on its west edge, which faces the phase generator: FC, RSTB and
# RUN then run a few um to the cells, not across the 100 um core.
set_io_pin_constraint -pin_names {fc rstb run} -region left:60-80
