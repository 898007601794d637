* linear_driver: vga, predriver and main driver of both halves with their bias
.subckt linear_driver inp inn outp outn gain[2] gain[1] gain[0] iref vdd vss
xvga inp inn vgap vgan vb1 vcas vdd vss vga
xpre vgap vgan prep pren vb4 vdd vss predriver
xdrv prep pren outp outn ib5 vss main_driver
xbias iref gain[2] gain[1] gain[0] vb1 vcas vb4 ib5 vdd vss bias
{% if "linear_driver" in wiring %}

* estimated wiring
xwiring {{ wiring["linear_driver"] | join(" ") }} vss linear_driver_wiring
{% endif %}
.ends linear_driver
