alcentro front end loop gain with zero selected
.include benches/front/loop_gain.spice

von0 on0 0 0
von1 on1 0 0
von2 on2 0 0
von3 on3 0 0
von4 on4 0 0
von5 on5 0 0
von6 on6 0 0
von7 on7 0 0
von8 on8 0 {vdd}
vstraight straight 0 {vdd}
vcrossed crossed 0 0
