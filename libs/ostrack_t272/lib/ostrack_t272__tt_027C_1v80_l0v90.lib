/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v90 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__lsdcvs_1 spec 2cc54d66d57eeabe58d1f82c3dd21955a00a224c12fdae768bdcb1604e1838d5 pex 3daf1611e7d3cc2b0ffff2bace5310337f24c3f897d26bc359511d6308aaf4a1
 * all 2f5ddfad387861f9f42a1dfc6558e6659b02a48924e57a989111e90872557f0b
 * output library a7f317d16582dd736d45c3eec11fd7a4e84cbd8d7161064bee4c5443b102cf73
 * output cell ostrack_t272__lsdcvs_1 d75a61078983b77c99649fb40865dcd891093d180d7a025a0adf734565b59658
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v90: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.9 V
 * slew index (ns, 20-80 %, input ramp linear): 0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids: 1.8 V = kit hd tt_025C_1v80 grid; sub-threshold = 5 ns..5 us x corner time scale
 *   (reference-inverter speed vs tt_027C_0v40, half-decade steps), loads 0.5..50 fF.
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
 */
library ("ostrack_t272__tt_027C_1v80_l0v90") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit ( \
    1, \
    "pf" \
  );
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 50;
  default_max_capacitance : 0.05;
  default_operating_conditions : "tt_027C_1v80_l0v90";
  voltage_map (VDDL, 0.9);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_027C_1v80_l0v90") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  lu_table_template (ostrack_del_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
  }
  power_lut_template (ostrack_pwr_11x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11" \
    );
  }
  cell ("ostrack_t272__lsdcvs_1") {
    area : 57.5552;
    cell_leakage_power : 0.0404989;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0314721;
      when : "!A";
    }
    leakage_power () {
      value : 0.0495258;
      when : "A";
    }
    pg_pin ("VDDL") {
      pg_type : primary_power;
      voltage_name : "VDDL";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.0138679;
      rise_capacitance : 0.0151151;
      fall_capacitance : 0.0126206;
      max_transition : 50;
      related_power_pin : "VDDL";
      related_ground_pin : "VGND";
      input_signal_level : "VDDL";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + !VDDL + VGND)";
      max_capacitance : 0.05;
      max_transition : 50;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.0859731, 0.0864616, 0.0872416, 0.0884521, 0.090363, 0.0933806, 0.0981034, 0.10564, 0.117381, 0.136065, 0.165923", \
            "0.0860958, 0.0865843, 0.0873633, 0.0885752, 0.0904847, 0.093501, 0.0982224, 0.105755, 0.117496, 0.136175, 0.16603", \
            "0.0860856, 0.0865721, 0.0873509, 0.0885622, 0.0904718, 0.0934886, 0.0982111, 0.105746, 0.117487, 0.136166, 0.166021", \
            "0.0851961, 0.0856858, 0.0864702, 0.0876819, 0.0895955, 0.0926192, 0.0973538, 0.104907, 0.116668, 0.135368, 0.165239", \
            "0.0829472, 0.0834368, 0.0842178, 0.0854317, 0.087347, 0.0903769, 0.0951297, 0.102714, 0.114517, 0.133259, 0.163165", \
            "0.0802605, 0.0807412, 0.0815102, 0.082713, 0.084619, 0.0876472, 0.0924055, 0.100008, 0.111841, 0.130624, 0.160567", \
            "0.0784152, 0.0788839, 0.0796357, 0.0808163, 0.0826962, 0.0857064, 0.0904468, 0.0980348, 0.109858, 0.128643, 0.158605", \
            "0.0787945, 0.0792457, 0.079974, 0.0811202, 0.0829577, 0.0859131, 0.0906014, 0.0981425, 0.109934, 0.128693, 0.158637", \
            "0.0842684, 0.0846768, 0.0853546, 0.0864395, 0.088202, 0.0910676, 0.0956557, 0.103079, 0.114747, 0.133384, 0.163214", \
            "0.101768, 0.102083, 0.102629, 0.103552, 0.105129, 0.107795, 0.112168, 0.119365, 0.130783, 0.149138, 0.178696", \
            "0.147525, 0.147711, 0.148058, 0.1487, 0.149895, 0.152087, 0.155943, 0.162609, 0.173511, 0.191356, 0.220314" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.110332, 0.109651, 0.108589, 0.106986, 0.104545, 0.100827, 0.0952314, 0.0866516, 0.0737719, 0.0539021, 0.0228774", \
            "0.110041, 0.10936, 0.108297, 0.106695, 0.104255, 0.100537, 0.094939, 0.0863633, 0.0734815, 0.0536136, 0.0225899", \
            "0.109561, 0.108877, 0.107819, 0.106214, 0.103776, 0.10005, 0.0944528, 0.0858844, 0.0730033, 0.0531321, 0.0221055", \
            "0.108897, 0.108217, 0.10715, 0.105552, 0.103115, 0.0993828, 0.0937876, 0.0852172, 0.0723373, 0.0524605, 0.0214442", \
            "0.108149, 0.107464, 0.106404, 0.104802, 0.102363, 0.098642, 0.0930449, 0.08446, 0.0715755, 0.0517121, 0.0206811", \
            "0.1075, 0.106818, 0.105757, 0.104155, 0.101712, 0.0979921, 0.0923936, 0.083812, 0.0709316, 0.0510579, 0.0200341", \
            "0.107078, 0.106396, 0.105333, 0.103733, 0.101291, 0.0975709, 0.0919719, 0.0833907, 0.0705083, 0.0506352, 0.0196105", \
            "0.106771, 0.10609, 0.105028, 0.103426, 0.100985, 0.0972653, 0.0916667, 0.0830837, 0.0702022, 0.0503296, 0.0193043", \
            "0.108178, 0.107497, 0.106435, 0.104833, 0.102391, 0.0986711, 0.0930723, 0.0844909, 0.0716088, 0.0517371, 0.0207123", \
            "0.113573, 0.112891, 0.111829, 0.110227, 0.107785, 0.104065, 0.0984656, 0.0898839, 0.0770017, 0.0571301, 0.0261071", \
            "0.124403, 0.123721, 0.122658, 0.121055, 0.118611, 0.114889, 0.109286, 0.1007, 0.0878131, 0.0679363, 0.0369082" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.10379, 0.10798, 0.114174, 0.123026, 0.13594, 0.155134, 0.184023, 0.229235, 0.299131, 0.409841, 0.586058", \
            "0.108168, 0.112355, 0.118555, 0.127407, 0.140326, 0.159525, 0.18842, 0.233639, 0.303541, 0.414264, 0.590401", \
            "0.119566, 0.123756, 0.12996, 0.138814, 0.151736, 0.17094, 0.199842, 0.245069, 0.314975, 0.425699, 0.601834", \
            "0.148457, 0.152647, 0.15885, 0.167699, 0.18061, 0.1998, 0.228694, 0.273926, 0.34384, 0.454561, 0.63069", \
            "0.221367, 0.22554, 0.231706, 0.240515, 0.253373, 0.272502, 0.301349, 0.346549, 0.416453, 0.527186, 0.703465", \
            "0.399995, 0.404654, 0.411335, 0.420622, 0.433809, 0.453127, 0.482032, 0.527227, 0.597159, 0.707944, 0.884161", \
            "0.774706, 0.781676, 0.791705, 0.805168, 0.823101, 0.846889, 0.878848, 0.925399, 0.995637, 1.10641, 1.28268", \
            "1.52576, 1.53673, 1.55254, 1.57385, 1.60228, 1.63925, 1.68581, 1.74516, 1.82201, 1.93451, 2.11141", \
            "3.06166, 3.07849, 3.10293, 3.1366, 3.18232, 3.24283, 3.31973, 3.4165, 3.53386, 3.67942, 3.86995", \
            "6.29276, 6.31709, 6.3532, 6.40296, 6.47262, 6.56734, 6.69105, 6.85105, 7.04743, 7.28933, 7.58523", \
            "13.6432, 13.6768, 13.7268, 13.7978, 13.8975, 14.0354, 14.22, 14.4654, 14.7771, 15.1711, 15.6599" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "10.6452, 10.6743, 10.7172, 10.7771, 10.8598, 10.9713, 11.117, 11.306, 11.5417, 11.8369, 12.2043", \
            "10.6241, 10.6533, 10.6962, 10.7559, 10.8387, 10.9503, 11.0959, 11.2853, 11.5207, 11.8159, 12.1835", \
            "10.5946, 10.6235, 10.6667, 10.726, 10.8092, 10.92, 11.0657, 11.2558, 11.4912, 11.7863, 12.1536", \
            "10.5655, 10.5948, 10.6374, 10.6974, 10.7803, 10.8907, 11.0366, 11.2267, 11.4622, 11.7568, 12.125", \
            "10.5709, 10.5997, 10.6427, 10.7025, 10.7856, 10.8968, 11.0428, 11.2312, 11.4667, 11.7624, 12.1293", \
            "10.6958, 10.7249, 10.7677, 10.8276, 10.9101, 11.0216, 11.1673, 11.3562, 11.5919, 11.8871, 12.2545", \
            "11.1243, 11.1533, 11.1961, 11.256, 11.3386, 11.45, 11.5957, 11.7847, 12.0203, 12.3154, 12.6829", \
            "12.2845, 12.3135, 12.3565, 12.4162, 12.4988, 12.6103, 12.756, 12.945, 13.1805, 13.4757, 13.8432", \
            "15.2172, 15.2462, 15.2891, 15.3489, 15.4315, 15.543, 15.6886, 15.8777, 16.1132, 16.4084, 16.7758", \
            "21.3059, 21.335, 21.3778, 21.4375, 21.5202, 21.6318, 21.7773, 21.9663, 22.2019, 22.4971, 22.8644", \
            "33.1953, 33.2244, 33.2673, 33.3272, 33.41, 33.5218, 33.6677, 33.8572, 34.0933, 34.3893, 34.7576" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.0329582, 0.0366328, 0.0424399, 0.0513905, 0.0658625, 0.089561, 0.12803, 0.191284, 0.291297, 0.451313, 0.706584", \
            "0.0329525, 0.036659, 0.0424591, 0.0514592, 0.0658642, 0.0895613, 0.128035, 0.191265, 0.29132, 0.4511, 0.706506", \
            "0.0330014, 0.0366827, 0.0424838, 0.0514825, 0.0658828, 0.0895711, 0.128046, 0.191269, 0.291324, 0.451099, 0.706505", \
            "0.0330206, 0.0367003, 0.0424917, 0.051486, 0.0659178, 0.0895536, 0.128043, 0.191255, 0.291369, 0.450883, 0.706343", \
            "0.033028, 0.0366955, 0.0424889, 0.0514789, 0.0659217, 0.0896322, 0.127995, 0.191196, 0.291315, 0.451311, 0.706349", \
            "0.0379215, 0.041385, 0.0466054, 0.0549043, 0.0683567, 0.0909854, 0.128616, 0.191351, 0.291047, 0.450931, 0.706053", \
            "0.057859, 0.0621872, 0.0682891, 0.0771006, 0.0895032, 0.108906, 0.141363, 0.198441, 0.293956, 0.451932, 0.705765", \
            "0.0935455, 0.100226, 0.110082, 0.122956, 0.139483, 0.162104, 0.19291, 0.240208, 0.320849, 0.463655, 0.710184", \
            "0.156293, 0.167051, 0.182729, 0.204354, 0.233852, 0.269741, 0.315554, 0.373711, 0.449446, 0.564479, 0.770049", \
            "0.270931, 0.287349, 0.310763, 0.344008, 0.390938, 0.452811, 0.532231, 0.630778, 0.747913, 0.892943, 1.08296", \
            "0.498987, 0.519473, 0.550187, 0.595873, 0.662069, 0.754577, 0.878614, 1.04164, 1.24149, 1.48336, 1.77321" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50" \
          );
          index_2 ( \
            "0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05" \
          );
          values ( \
            "0.489623, 0.506765, 0.533292, 0.570202, 0.621099, 0.689416, 0.776707, 0.887165, 1.02086, 1.18592, 1.39301", \
            "0.489212, 0.507221, 0.532937, 0.569835, 0.621079, 0.689065, 0.776582, 0.886862, 1.0211, 1.18595, 1.39285", \
            "0.489512, 0.507219, 0.533186, 0.570104, 0.620996, 0.689327, 0.776465, 0.887011, 1.02096, 1.18596, 1.39297", \
            "0.48955, 0.507046, 0.533286, 0.570107, 0.620799, 0.688988, 0.776565, 0.886859, 1.02107, 1.18595, 1.39285", \
            "0.489247, 0.507031, 0.533291, 0.570035, 0.620825, 0.689294, 0.776578, 0.887159, 1.02107, 1.18578, 1.39288", \
            "0.489643, 0.506853, 0.533302, 0.570213, 0.621235, 0.689404, 0.776697, 0.887167, 1.02107, 1.18573, 1.39302", \
            "0.489643, 0.50671, 0.533309, 0.570167, 0.621193, 0.689239, 0.776679, 0.887166, 1.02105, 1.18596, 1.39303", \
            "0.489201, 0.506492, 0.532905, 0.5701, 0.620775, 0.688999, 0.776706, 0.887082, 1.02111, 1.18589, 1.39299", \
            "0.489638, 0.506773, 0.533291, 0.570176, 0.621228, 0.689355, 0.776674, 0.887104, 1.02087, 1.18594, 1.39304", \
            "0.489297, 0.507085, 0.532922, 0.570046, 0.620829, 0.689327, 0.776555, 0.887118, 1.02111, 1.18579, 1.39286", \
            "0.491404, 0.508801, 0.535089, 0.572172, 0.623017, 0.691699, 0.779174, 0.889994, 1.02429, 1.18938, 1.39702" \
          );
        }
      }
    }
  }
}
