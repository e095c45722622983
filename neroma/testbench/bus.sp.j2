* neroma bus {{ title }}
{% for line in header -%}
{{ line }}
{% endfor -%}
.options reltol=1e-4 method=trap

Vsupply vdd 0 {vdd}
Vin in 0 PWL(0 {{ start_level }} {{ ramp_start }} {{ start_level }} {{ ramp_end }} {{ end_level }})
Vquiet quiet 0 {{ quiet_level }}

* aggressor and victim drivers
{{ aggressor }}
{{ victim }}

* coupled net under test
Xnet {{ ports | join(' ') }} {{ net_name }}

* receivers with their own loads
{% for receiver in receivers -%}
{{ receiver.instance }}
Cload{{ loop.index }} {{ receiver.output }} 0 {{ receiver_load }}
{% endfor %}
{{ net_text }}
.save {{ saved | join(' ') }}
{% for line in measures -%}
{{ line }}
{% endfor -%}
.tran {{ step }} {{ stop }} 0 {{ step }}
.end
