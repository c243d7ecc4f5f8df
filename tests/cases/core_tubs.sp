Two-level netlist with a pump core instance, read but never simulated
.subckt baolift_stage in out
xn top in in pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp top in out nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xwn pw out in pw sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xwp nw in out nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
xc top in sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends baolift_stage
.subckt baolift_core vout vdd
xs1 vdd st1 baolift_stage
xs2 st1 st2 baolift_stage
xs3 st2 st3 baolift_stage
xs4 st3 vout baolift_stage
.ends baolift_core
xcore out supply baolift_core
.end
