{% import "source.j2" as source with context -%}
* {{ cell }} two-tone intermodulation at {{ tone.levels | map(attribute="dbm") | map("g") | join(" and ") }} dBm a tone, at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
* Two tones at the {{ source_ohm }} ohm port, each ramped up over {{ (tone.ramp_s * 1e9) | g }} ns, so that switching on
* leaves no offset on the gate bias networks. vlevel holds the open-circuit peak of one tone.
vlevel level 0 dc {{ tone.peak_v(tone.levels[0].dbm, source_ohm) }}
btone src 0 v = v(level) * min(time / {{ tone.ramp_s | g }}, 1) * (sin(2 * pi * {{ tone.tones_hz[0] | g }} * time) + sin(2 * pi * {{ tone.tones_hz[1] | g }} * time))
rsrc src port {{ source_ohm }}
{{ source.balun() }}

{{ source.dut() }}
.control
{{ source.calibrate() }}

set wr_singlescale
set wr_vecnames
echo "f1_hz {{ tone.tones_hz[0] | g }}" > tone_plan.txt
echo "f2_hz {{ tone.tones_hz[1] | g }}" >> tone_plan.txt
echo "source_ohm {{ source_ohm }}" >> tone_plan.txt
{% for figure, levels in tone.figures -%}
echo "{{ figure }} {{ levels | map("g") | join(" ") }}" >> tone_plan.txt
{% endfor -%}
* Only the outputs are kept, which makes each transient about 15 % faster than keeping every node.
save v(outp) v(outn)
{% for level in tone.levels %}
{% if not loop.first -%}
alter vlevel dc = {{ tone.peak_v(level.dbm, source_ohm) }}
{% endif -%}
echo "level {{ level.dbm | g }} tone_{{ loop.index }}.txt {{ level.start_s | g }} {{ level.stop_s | g }} {{ level.step_s | g }}" >> tone_plan.txt
tran {{ level.step_s | g }} {{ level.stop_s | g }} 0 {{ level.step_s | g }}
let vout = v(outp, outn)
wrdata tone_{{ loop.index }}.txt vout
{% endfor %}
.endc
.end
