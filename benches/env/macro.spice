* macro drive: digital inputs through kit buffers on the driving chip's
* own rail, and the off-chip reference current, which follows PD
.subckt macro_drive PD_SRC CLK_SRC RST_SRC PD CLK RST_N IREF VDRV VREF_SUP
XBPD PD_SRC 0 0 VDRV VDRV PD sky130_fd_sc_hd__buf_2
XBCK CLK_SRC 0 0 VDRV VDRV CLK sky130_fd_sc_hd__buf_2
XBRS RST_SRC 0 0 VDRV VDRV RST_N sky130_fd_sc_hd__buf_2
BIREF VREF_SUP IREF i=50u*(1 - v(PD_SRC)/vddd)
RIREF VREF_SUP IREF 1meg
.ends macro_drive

VDRV vdrv 0 {vddd}
VREFSUP vref_sup 0 {vdd}
