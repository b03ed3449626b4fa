* alcentro_mux, extracted by Magic
.subckt alcentro_mux a b
ÿþ
.ends alcentro_mux
