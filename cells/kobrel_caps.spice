* ----------------------------------------------------------------------------
* cells/kobrel_caps.spice  Pierce load capacitors C1 and C2, MIM arrays
* ----------------------------------------------------------------------------
.subckt kobrel_caps XI XO VSS

* C1 on XI: 12 units of 25 x 25 um, 1.265 pF each
* Node total with the 2 pF pin stray and the devices is 18 pF, so the crystal sees 9 pF.
XC1_00 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 1 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_01 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 2 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_02 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 3 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_03 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 4 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_04 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 5 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_05 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 6 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_06 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 7 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_07 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 8 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_08 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 9 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_09 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 10 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_10 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 11 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF
XC1_11 XI VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XI unit 12 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XI share of 18 pF

* C2 on XO: 12 units, as C1
XC2_00 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 1 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_01 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 2 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_02 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 3 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_03 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 4 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_04 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 5 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_05 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 6 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_06 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 7 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_07 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 8 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_08 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 9 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_09 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 10 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_10 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 11 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
XC2_11 XO VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ XO unit 12 of 12: 25 x 25 um is 1.265 pF at 2 fF/um2 plus fringe; 12 units give the XO share of 18 pF
.ends kobrel_caps
