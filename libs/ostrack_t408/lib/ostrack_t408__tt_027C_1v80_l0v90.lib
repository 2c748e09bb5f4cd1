/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v90 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__lsdcvs_1 spec c93b487aff8a6ccfa01e3c54989893f27ce7edc1e9fdec344b6be22b242ead00 pex fea99e07de66d6ac2d7a2f3d7ccbfd0d526ff88591993361c101dc84c2a4d4cd
 * all 317ec4b3d47bb6fbc4a608dde1182484429987bf65a5d2955659e4f4d4742374
 * output library 6f90fd10a249f0328ecbdca9f84a636446c67ea9ebf078414845e49cb57d55b4
 * output cell ostrack_t408__lsdcvs_1 9f16a6d5f63c527584af8f64af3f5c8f2f493b568fa6b890fd7e58962882a5a1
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
library ("ostrack_t408__tt_027C_1v80_l0v90") {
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
  cell ("ostrack_t408__lsdcvs_1") {
    area : 86.3328;
    cell_leakage_power : 0.0405037;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0314784;
      when : "!A";
    }
    leakage_power () {
      value : 0.049529;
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
      capacitance : 0.0166388;
      rise_capacitance : 0.0178598;
      fall_capacitance : 0.0154178;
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
            "0.0867298, 0.0872151, 0.0879919, 0.0892005, 0.0911064, 0.0941203, 0.0988394, 0.106373, 0.118115, 0.136797, 0.166657", \
            "0.0868411, 0.0873272, 0.0881031, 0.0893129, 0.0912182, 0.0942322, 0.0989511, 0.106482, 0.118221, 0.136901, 0.166758", \
            "0.0868146, 0.0873007, 0.0880765, 0.0892866, 0.091192, 0.0942075, 0.0989292, 0.106462, 0.118203, 0.136883, 0.166739", \
            "0.0859412, 0.0864276, 0.0872052, 0.0884175, 0.0903276, 0.0933497, 0.0980833, 0.105635, 0.117397, 0.136095, 0.165964", \
            "0.0836471, 0.0841337, 0.084911, 0.0861232, 0.0880342, 0.0910633, 0.0958144, 0.103397, 0.115199, 0.133941, 0.163844", \
            "0.0808506, 0.0813315, 0.0821004, 0.0833022, 0.0852087, 0.0882346, 0.0929933, 0.100595, 0.112427, 0.131208, 0.161153", \
            "0.0788704, 0.0793371, 0.0800929, 0.0812742, 0.0831562, 0.0861666, 0.0909071, 0.0984968, 0.11032, 0.129106, 0.159069", \
            "0.0791349, 0.07959, 0.0803229, 0.0814735, 0.0833141, 0.0862735, 0.0909651, 0.0985111, 0.110303, 0.129064, 0.159006", \
            "0.0844507, 0.0848715, 0.0855584, 0.0866579, 0.0884301, 0.0913043, 0.0958989, 0.103328, 0.115002, 0.133643, 0.163478", \
            "0.101646, 0.10198, 0.102551, 0.103501, 0.105105, 0.107787, 0.112176, 0.119383, 0.13081, 0.149173, 0.178743", \
            "0.146934, 0.147144, 0.147523, 0.148204, 0.149443, 0.151675, 0.155565, 0.162254, 0.173174, 0.191028, 0.21999" \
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
            "0.111668, 0.111, 0.109955, 0.108375, 0.105956, 0.102261, 0.0966831, 0.0881176, 0.0752473, 0.0553788, 0.024353", \
            "0.111382, 0.110711, 0.109668, 0.108087, 0.105669, 0.101975, 0.0963951, 0.0878345, 0.0749609, 0.0550938, 0.024067", \
            "0.110904, 0.110237, 0.109188, 0.107611, 0.10519, 0.101496, 0.0959218, 0.0873584, 0.0744846, 0.0546133, 0.0235902", \
            "0.110243, 0.109567, 0.108519, 0.106947, 0.104531, 0.10083, 0.0952553, 0.0866904, 0.0738222, 0.0539389, 0.0229148", \
            "0.109495, 0.108829, 0.107787, 0.106207, 0.103787, 0.10009, 0.0945064, 0.0859417, 0.0730723, 0.0531956, 0.0221791", \
            "0.108852, 0.108185, 0.107141, 0.105559, 0.10314, 0.0994419, 0.0938634, 0.0852953, 0.0724222, 0.0525525, 0.0215238", \
            "0.108437, 0.107769, 0.106724, 0.105145, 0.102724, 0.0990264, 0.0934462, 0.0848803, 0.0720068, 0.0521358, 0.0211074", \
            "0.108149, 0.10748, 0.106436, 0.104856, 0.102437, 0.0987393, 0.0931593, 0.0845909, 0.0717177, 0.051848, 0.02082", \
            "0.109439, 0.108771, 0.107728, 0.106146, 0.103726, 0.100028, 0.0944489, 0.0858818, 0.0730073, 0.0531374, 0.02211", \
            "0.114889, 0.114221, 0.113176, 0.111595, 0.109176, 0.105478, 0.0998977, 0.0913303, 0.0784558, 0.0585862, 0.0275606", \
            "0.125664, 0.124995, 0.12395, 0.122368, 0.119947, 0.116247, 0.110663, 0.102092, 0.0892123, 0.0693374, 0.0383068" \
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
            "0.108257, 0.112165, 0.118051, 0.126599, 0.139253, 0.158247, 0.187032, 0.232226, 0.302164, 0.413053, 0.589607", \
            "0.112584, 0.116496, 0.122382, 0.130935, 0.143592, 0.162591, 0.191382, 0.236569, 0.306526, 0.417417, 0.593959", \
            "0.123869, 0.127782, 0.133669, 0.142224, 0.154885, 0.173891, 0.202693, 0.247892, 0.317854, 0.428741, 0.60529", \
            "0.152637, 0.156546, 0.162429, 0.170977, 0.18363, 0.202628, 0.231424, 0.276641, 0.346613, 0.4575, 0.634026", \
            "0.225386, 0.229277, 0.23513, 0.243637, 0.256237, 0.275181, 0.303943, 0.349153, 0.419155, 0.530076, 0.706607", \
            "0.404118, 0.408369, 0.41462, 0.423493, 0.436382, 0.45549, 0.48432, 0.529547, 0.599574, 0.710527, 0.887135", \
            "0.780603, 0.787006, 0.796272, 0.808859, 0.825975, 0.849049, 0.880581, 0.927007, 0.997288, 1.10822, 1.28482", \
            "1.53557, 1.54573, 1.56036, 1.58033, 1.60741, 1.64307, 1.68854, 1.74707, 1.82354, 1.93612, 2.11326", \
            "3.07771, 3.09303, 3.11596, 3.14788, 3.19168, 3.25029, 3.32544, 3.42074, 3.53698, 3.68178, 3.87216", \
            "6.31105, 6.33388, 6.36789, 6.41572, 6.48299, 6.57517, 6.69692, 6.85485, 7.04955, 7.29017, 7.58516", \
            "13.653, 13.6846, 13.7324, 13.8004, 13.8972, 14.032, 14.2137, 14.4564, 14.7655, 15.1576, 15.6447" \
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
            "10.8014, 10.8288, 10.8695, 10.9268, 11.0069, 11.1161, 11.2596, 11.4472, 11.682, 11.9772, 12.3455", \
            "10.7804, 10.8076, 10.8482, 10.9057, 10.9859, 11.095, 11.2385, 11.4262, 11.6609, 11.9562, 12.3245", \
            "10.7503, 10.7778, 10.8181, 10.8757, 10.9555, 11.065, 11.2087, 11.3965, 11.6311, 11.9259, 12.2946", \
            "10.7208, 10.7474, 10.7878, 10.8458, 10.9261, 11.0349, 11.1788, 11.3664, 11.6016, 11.8953, 12.2638", \
            "10.7254, 10.7529, 10.7937, 10.851, 10.9309, 11.04, 11.1832, 11.371, 11.6061, 11.9007, 12.2698", \
            "10.8489, 10.8762, 10.917, 10.9742, 11.0541, 11.1632, 11.3068, 11.4943, 11.7291, 12.0243, 12.3926", \
            "11.2764, 11.3036, 11.3442, 11.4015, 11.4815, 11.5906, 11.7341, 11.9218, 12.1563, 12.4516, 12.8199", \
            "12.4339, 12.4612, 12.5017, 12.5591, 12.639, 12.7481, 12.8916, 13.0792, 13.3139, 13.6091, 13.9774", \
            "15.3869, 15.4143, 15.4549, 15.5122, 15.5922, 15.7012, 15.8448, 16.0322, 16.267, 16.5622, 16.9304", \
            "21.5689, 21.5963, 21.6369, 21.6941, 21.7741, 21.8833, 22.0267, 22.2143, 22.449, 22.7442, 23.1124", \
            "33.6783, 33.7057, 33.7465, 33.8038, 33.8839, 33.9933, 34.1371, 34.3251, 34.5604, 34.8564, 35.2255" \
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
            "0.0364861, 0.0401086, 0.0459097, 0.0550168, 0.0696593, 0.0934909, 0.132383, 0.19591, 0.296786, 0.457609, 0.714177", \
            "0.0364549, 0.0400983, 0.0459083, 0.0550151, 0.069663, 0.0934976, 0.132376, 0.195997, 0.29679, 0.457599, 0.714188", \
            "0.0364708, 0.0401178, 0.0459234, 0.0550269, 0.0696736, 0.0935075, 0.132375, 0.196004, 0.296793, 0.457618, 0.714186", \
            "0.036473, 0.0401335, 0.0459484, 0.0550281, 0.0696825, 0.0934906, 0.132332, 0.196004, 0.29676, 0.457572, 0.714115", \
            "0.0364778, 0.0401317, 0.0459604, 0.055057, 0.0697049, 0.0935166, 0.132321, 0.195938, 0.296661, 0.457415, 0.713917", \
            "0.0411067, 0.0444983, 0.0497743, 0.0581405, 0.071927, 0.0948762, 0.132926, 0.196151, 0.296471, 0.457187, 0.713621", \
            "0.0618448, 0.0657269, 0.0716417, 0.080044, 0.092377, 0.112019, 0.144957, 0.202757, 0.298953, 0.458034, 0.713215", \
            "0.0994673, 0.105713, 0.114717, 0.126487, 0.143108, 0.165368, 0.19589, 0.243657, 0.325179, 0.470122, 0.717475", \
            "0.166509, 0.176614, 0.191556, 0.211648, 0.239676, 0.274633, 0.319512, 0.377193, 0.453166, 0.569269, 0.77668", \
            "0.287655, 0.302771, 0.325373, 0.35702, 0.40182, 0.462763, 0.539937, 0.637018, 0.753269, 0.898039, 1.0886", \
            "0.519418, 0.53945, 0.56965, 0.613723, 0.678137, 0.76863, 0.890593, 1.05153, 1.24971, 1.49041, 1.78003" \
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
            "0.509793, 0.5271, 0.551591, 0.587535, 0.636661, 0.703565, 0.789503, 0.898884, 1.03253, 1.19744, 1.40519", \
            "0.510511, 0.526835, 0.552166, 0.587571, 0.63698, 0.703507, 0.789378, 0.89884, 1.03252, 1.19755, 1.40521", \
            "0.509948, 0.526668, 0.552099, 0.587598, 0.636687, 0.703542, 0.789439, 0.899049, 1.03242, 1.19755, 1.4052", \
            "0.510341, 0.527053, 0.551785, 0.587603, 0.636904, 0.703483, 0.789501, 0.898958, 1.03234, 1.19755, 1.4052", \
            "0.510344, 0.526834, 0.55197, 0.587132, 0.636808, 0.703209, 0.789165, 0.898804, 1.03255, 1.19746, 1.40512", \
            "0.510198, 0.527115, 0.552008, 0.587276, 0.636567, 0.703474, 0.789505, 0.898992, 1.03233, 1.19738, 1.40504", \
            "0.510476, 0.52703, 0.552091, 0.58705, 0.636916, 0.70334, 0.789494, 0.898875, 1.03258, 1.19754, 1.40512", \
            "0.510388, 0.527038, 0.552161, 0.587551, 0.636868, 0.703199, 0.789283, 0.898718, 1.03248, 1.19736, 1.40516", \
            "0.51047, 0.526591, 0.551694, 0.587579, 0.636977, 0.703447, 0.789474, 0.898961, 1.03241, 1.19755, 1.40522", \
            "0.509778, 0.527087, 0.551627, 0.587446, 0.636579, 0.703557, 0.789436, 0.899039, 1.03252, 1.1974, 1.40514", \
            "0.511944, 0.528937, 0.553812, 0.589597, 0.638904, 0.705906, 0.792044, 0.901912, 1.03571, 1.20111, 1.40931" \
          );
        }
      }
    }
  }
}
