"""brinkliberty: sky130_fd_sc_hd Liberty below threshold, driven by the sub-threshold step response."""
__version__ = "0.1.0"
