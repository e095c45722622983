* neroma paper {{ title }}
{% for line in header -%}
{{ line }}
{% endfor -%}
.options reltol=1e-4 method=trap

Vsupply vdd 0 {{ vdd }}
Vin in 0 PWL(0 {{ start_level }} {{ ramp_start }} {{ start_level }} {{ ramp_end }} {{ end_level }})

* driver
{% for line in driver -%}
{{ line }}
{% endfor %}
* line or model, far end open
Xline near far {{ net_name }}

{{ net_text }}
.save v(in) v(near) v(far)
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
