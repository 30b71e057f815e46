{% import "source.j2" as source with context -%}
* {{ cell }} two-tone intermodulation at {{ tone.levels_dbm | join(" and ") }} dBm a tone, at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
* Two tones at the {{ source_ohm }} ohm port, each ramped up over {{ (tone.ramp_s * 1e9) | g }} ns, so that switching on
* leaves no offset on the gate bias networks. vlevel holds the open-circuit peak of one tone.
vlevel level 0 dc {{ tone.peak_v(tone.levels_dbm[0], source_ohm) }}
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
echo "start_s {{ tone.start_s | g }}" >> tone_plan.txt
echo "stop_s {{ tone.stop_s | g }}" >> tone_plan.txt
echo "step_s {{ tone.step_s | g }}" >> tone_plan.txt
{% for level in tone.levels_dbm %}
{% if not loop.first -%}
alter vlevel dc = {{ tone.peak_v(level, source_ohm) }}
{% endif -%}
echo "level {{ level | g }} tone_{{ loop.index }}.txt" >> tone_plan.txt
tran {{ tone.step_s | g }} {{ tone.stop_s | g }} 0 {{ tone.step_s | g }}
let vout = v(outp, outn)
wrdata tone_{{ loop.index }}.txt vout
{% endfor %}
.endc
.end
