.subckt brv_write_driver WDEN D BL BLB VDD VSS

* data and enable inverters
XMP_DB DB D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN_DB DB D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_EB WDEN_B WDEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN_EB WDEN_B WDEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* pull-down gates: gl = wden and not d, glb = wden and d
* both stay low while wden is low, so the bitline load never depends on d
XMP_GL1 GL_M D VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP_GL2 GL WDEN_B GL_M VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN_GL1 GL D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_GL2 GL WDEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_GLB1 GLB_M DB VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP_GLB2 GLB WDEN_B GLB_M VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN_GLB1 GLB DB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN_GLB2 GLB WDEN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* data pull-downs: 2.0/0.13 pulls 30 fF and a cell's pu_a past the trip point well inside 5 ns
XMN_DBL BL GL VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
XMN_DBLB BLB GLB VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2

* cross-coupled pair: holds the high bitline at vdd and finishes the low one
* header and footer release it while wden is low
XMP_HEAD TOP WDEN_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN_FOOT FOOT WDEN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP_BL BL BLB TOP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN_BL BL BLB FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP_BLB BLB BL TOP VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN_BLB BLB BL FOOT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
