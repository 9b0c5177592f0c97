"""Logic flows of apus-sampler: the RTL benches and the stock place-and-route of apus_ctl."""
