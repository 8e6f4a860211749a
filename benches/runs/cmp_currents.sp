Ouray-Trip currents on cmp below the balance and with the core dead
* Measures the core's pull-down on cmp where valid releases, the leakage that
* a dead core lets into cmp, and the output stage's default sink, each with
* cmp held where the first stage decides (0.9 V below the rail).

* Core behind the divider at code 16 in its lockout state, rail swept
Vrail VDD 0 {vdd}
Rtrim4 VDD trim4 1k
Rtrim3 trim3 0 1k
Rtrim2 trim2 0 1k
Rtrim1 trim1 0 1k
Rtrim0 trim0 0 1k
Xdivider VDD 0 trim0 trim1 trim2 trim3 trim4 0 0 0 0 0 0 VDD base casc divider
Xcore VDD 0 base casc cmp bandgap_comparator
Bhold hold 0 V=V(VDD) - 0.9
Vcmp hold cmp 0

* Supply detector for its release level
Xdetector VDD 0 valid supply_detector
Cvalid valid 0 10f

* Dead core: base at ground, casc from its own divider
Xdivider_dead VDD 0 trim0 trim1 trim2 trim3 trim4 0 0 0 0 0 0 VDD base_dead casc_dead divider
Rdead base_dead_core 0 1k
Xcore_dead VDD 0 base_dead_core casc_dead cmp_dead bandgap_comparator
Vcmp_dead hold cmp_dead 0

* Output stage with valid high, cmp held, to read its default sink
Xoutput VDD 0 cmp_stage VDD 0 hyst_stage rst_stage flag_stage output_stage
Vcmp_stage hold cmp_stage 0
Crst rst_stage 0 1p

.control
set num_threads=1

* Sweep the rail through the detector's release
dc Vrail 1.5 2.6 0.005
let pull_na = i(vcmp) * 1e9
let t_valid = -1
meas dc t_valid when v(valid)=1.1 rise=1
if t_valid < 0
  echo "error: valid never rose in the sweep"
  quit 1
end
let release_v = t_valid
meas dc pull_at_release find pull_na at=$&release_v
set release = $&release_v
set pull = $&pull_at_release

* Take the dead core and the sink at the corner's rail
* A positive dead_pull_na is drawn out of cmp, towards lockout.
op
let dead_pull_na = i(vcmp_dead) * 1e9
let sink_na = i(vcmp_stage) * 1e9
echo "release_v = $release"
echo "pull_na = $pull"
print dead_pull_na sink_na
.endc
.end
