{{ title }}
{% for line in header -%}
{{ line }}
{% endfor %}
Vsupply vdd 0 {{ vdd }}
Vin in 0 PWL(0 {{ first }} {{ start }} {{ first }} {{ end }} {{ last }})
{{ instance }}
Cload out 0 {{ load }}

.options reltol=1e-4 method=trap
.tran {{ step }} {{ stop }} 0 {{ step }}
.save v(in) v(out)
{% for line in extra -%}
{{ line }}
{% endfor -%}
.end
