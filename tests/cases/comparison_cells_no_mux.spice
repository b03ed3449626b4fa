* The cells of bench open_loop
* alcentro_stage1, extracted by Magic
.subckt alcentro_stage1 in_p in_n mid_p mid_n bias_p cm_control vdd vss
.ends alcentro_stage1
* alcentro_muxes
.subckt alcentro_muxes a b
.ends alcentro_muxes
