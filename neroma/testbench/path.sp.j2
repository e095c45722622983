* neroma path {{ title }}
{% for line in header -%}
{{ line }}
{% endfor -%}
.options reltol=1e-4 method=trap

Vsupply vdd 0 {vdd}
Vin in 0 PWL(0 {{ start_level }} {{ ramp_start }} {{ start_level }} {{ ramp_end }} {{ end_level }})

{% for stage in stages -%}
* stage {{ loop.index }}
{{ stage.driver }}
Xnet{{ loop.index }} {{ stage.ports | join(' ') }} {{ stage.net_name }}
{% for load in stage.loads -%}
{{ load.instance }}
Cload{{ stage.index }}_{{ loop.index }} {{ load.output }} 0 {{ receiver_load }}
{% endfor %}
{% endfor -%}
{% for stage in stages -%}
{{ stage.net_text }}
{% endfor -%}
.save {{ saved | join(' ') }}
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
