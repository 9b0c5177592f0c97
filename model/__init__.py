"""Model of the apus-sampler core: weight table and LPTV charge-sharing steady state."""
