{% import "source.j2" as source with context -%}
* {{ cell }} S-parameters and noise figure at the calibrated trim code

{{ source.supply() }}

{{ source.trim(0, calibrated=true) }}
* port 1 at the balun, whose z0 is also the noise source at the circuit temperature
vport1 port 0 dc 0 ac 1 portnum 1 z0 {{ source_ohm }}
{{ source.balun() }}

{{ source.dut() }}

* Port 2 senses v(outp, outn) through a unilateral source, so each output sees only its load.
* Its series resistor is noiseless, so it adds nothing to the noise figure.
eport2 sense 0 outp outn 1
rport2 sense out2 {{ source_ohm }} noisy=0
vport2 out2 0 dc 0 ac 0 portnum 2 z0 {{ source_ohm }}

.control
{{ source.calibrate() }}

sp lin {{ sp.points }} {{ sp.start | g }} {{ sp.stop | g }} 1
let s11 = db(s_1_1)
let band = s11[{{ sp.index(band[0]) }},{{ sp.index(band[1]) }}]
let s11_db = vecmax(band)

* ngspice refers NF to the circuit temperature, the deck's own that the calibration restored;
* F = 1 + (F_sim - 1) T/290 refers it to a 290 K source
let nf_sim_db = real(NF[{{ sp.index(sp.noise_hz) }}])
let factor_sim = 10 ^ (nf_sim_db / 10)
let nf_db = 10 * log10(1 + (factor_sim - 1) * ($deck_temp + 273.15) / 290)
print s11_db nf_db nf_sim_db
.endc
.end
