/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 43bf20bea13ed0cfe39e5ffc10295f83e8326e42b3e599c07c9806c30935ed0d
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t272__lsdcvs_1 spec 2cc54d66d57eeabe58d1f82c3dd21955a00a224c12fdae768bdcb1604e1838d5 pex 7371bb9cd23a07814976ab4f16b26e0d1ea2e36d3b90d6340fb949b8a13cb26d
 * all 51013e95f9b09eb07ca079af0f4c19f90f93f58bc955da7d3bd3bd0c848237a8
 * output library bdddb4c648a569a4ceb84e11927d4a7606e62328cf182e16ee05491049843dc5
 * output cell ostrack_t272__lsdcvs_1 e92b0981663c505f202c9e18c3aa43310b673e92ecb8eaf0b870a9f9539aed9a
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v90: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.9 V
 * slew index (ns, 20-80 %, input ramp linear): 0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50 ns (library default and every pin), max_capacitance 0.05 pF, max_fanout 10 (library defaults);
 *   an output's max_capacitance is the largest load, up to that, at which each of its transition
 *   tables stays within max_transition at every input slew (3 significant digits, rounded down).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * each edge starts from the DC operating point of the state before it;
 * internal_power = supply energy from the start of the input ramp to the end of the settled window
 *   - the old state's DC power up to the output's 50 % crossing - the new state's after it
 *   - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-7 method=gear itl1=10000; max step = (ramp + window)/500; settled = output within 0.5 % of VDD
 *   of the rail or flat over the last half window, and the last half window adds < 0.5 % of the
 *   larger of |energy| and C_load*VDD^2;
 * leakage: op per state, each supply's current with that supply at 0 V, gmin 1e-21 S (and 1000x
 *   lower: within 1 %); values below (gmin/1000)*VDD^2 are written as 0.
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
  default_max_fanout : 10;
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
    cell_leakage_power : 0.0404212;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0313845;
      when : "!A";
    }
    leakage_power () {
      value : 0.049458;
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
      capacitance : 0.0138876;
      rise_capacitance : 0.015135;
      fall_capacitance : 0.0126401;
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
      max_fanout : 10;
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
            "0.0867348, 0.0872243, 0.0880044, 0.089215, 0.0911237, 0.0941413, 0.0988686, 0.106412, 0.118163, 0.136852, 0.166695", \
            "0.0868743, 0.0873635, 0.0881433, 0.0893531, 0.091261, 0.0942773, 0.0990032, 0.106544, 0.118292, 0.136977, 0.166819", \
            "0.086867, 0.0873562, 0.0881358, 0.0893455, 0.0912533, 0.0942703, 0.0989971, 0.106539, 0.118288, 0.136974, 0.166815", \
            "0.085943, 0.0864332, 0.0872149, 0.0884275, 0.0903397, 0.0933641, 0.0981039, 0.105665, 0.117436, 0.136141, 0.165997", \
            "0.0836522, 0.0841421, 0.0849239, 0.0861368, 0.0880507, 0.0910828, 0.0958398, 0.103433, 0.115245, 0.133994, 0.163884", \
            "0.0809201, 0.0814019, 0.0821734, 0.0833755, 0.0852822, 0.0883111, 0.093075, 0.100686, 0.11253, 0.131317, 0.161247", \
            "0.0789946, 0.0794643, 0.0802194, 0.0814017, 0.0832846, 0.0862915, 0.0910363, 0.0986352, 0.110475, 0.129271, 0.159219", \
            "0.0792591, 0.0797114, 0.0804426, 0.0815931, 0.0834356, 0.0863936, 0.0910875, 0.098637, 0.110436, 0.129199, 0.159128", \
            "0.0845423, 0.0849529, 0.0856311, 0.0867176, 0.0884859, 0.0913571, 0.095949, 0.103381, 0.115059, 0.133707, 0.163536", \
            "0.101866, 0.102183, 0.102731, 0.103657, 0.105238, 0.107907, 0.112287, 0.11949, 0.130918, 0.149285, 0.178821", \
            "0.147577, 0.147764, 0.148114, 0.148759, 0.149959, 0.152156, 0.156019, 0.162693, 0.173603, 0.19143, 0.220375" \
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
            "0.114747, 0.114065, 0.113001, 0.1114, 0.108959, 0.10524, 0.0996428, 0.0910647, 0.0781857, 0.0583171, 0.0272979", \
            "0.114423, 0.113741, 0.112678, 0.111076, 0.108636, 0.104918, 0.0993207, 0.0907426, 0.0778637, 0.0579956, 0.0269761", \
            "0.11389, 0.113208, 0.112144, 0.110543, 0.108102, 0.104385, 0.0987875, 0.0902096, 0.0773312, 0.0574627, 0.0264434", \
            "0.113137, 0.112453, 0.111389, 0.109787, 0.107346, 0.103629, 0.0980315, 0.0894535, 0.0765745, 0.0567064, 0.0256873", \
            "0.112255, 0.111571, 0.110508, 0.108906, 0.106464, 0.102746, 0.0971479, 0.0885691, 0.0756902, 0.0558219, 0.024802", \
            "0.111439, 0.110756, 0.109692, 0.10809, 0.105649, 0.10193, 0.0963322, 0.0877537, 0.0748745, 0.0550055, 0.0239856", \
            "0.110777, 0.110094, 0.10903, 0.107429, 0.104987, 0.101268, 0.0956705, 0.0870917, 0.0742121, 0.0543435, 0.0233234", \
            "0.110185, 0.109501, 0.108436, 0.106835, 0.104393, 0.100674, 0.0950763, 0.0864977, 0.0736185, 0.0537501, 0.0227303", \
            "0.111011, 0.110329, 0.109264, 0.107662, 0.10522, 0.101501, 0.0959035, 0.0873251, 0.0744461, 0.0545775, 0.0235572", \
            "0.11462, 0.113937, 0.112873, 0.11127, 0.108828, 0.105108, 0.0995105, 0.0909319, 0.0780532, 0.058185, 0.0271657", \
            "0.124461, 0.123779, 0.122713, 0.121111, 0.118666, 0.114944, 0.109343, 0.100761, 0.0878765, 0.0680029, 0.0369776" \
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
            "0.104121, 0.108274, 0.114428, 0.123234, 0.136109, 0.155264, 0.184125, 0.229289, 0.299116, 0.409687, 0.585731", \
            "0.108527, 0.112682, 0.118837, 0.127645, 0.140523, 0.159685, 0.18855, 0.233721, 0.303544, 0.41413, 0.590187", \
            "0.119941, 0.124098, 0.130256, 0.139067, 0.151948, 0.171115, 0.199988, 0.245167, 0.315001, 0.425582, 0.601637", \
            "0.148847, 0.153005, 0.159162, 0.167969, 0.18084, 0.199995, 0.228861, 0.274044, 0.343881, 0.454451, 0.630492", \
            "0.22176, 0.225897, 0.232024, 0.240787, 0.253605, 0.272699, 0.30152, 0.34669, 0.416537, 0.527138, 0.703172", \
            "0.400568, 0.405155, 0.411788, 0.421011, 0.434149, 0.453416, 0.482289, 0.527452, 0.597299, 0.707932, 0.88402", \
            "0.775651, 0.782592, 0.792491, 0.805825, 0.823676, 0.847353, 0.879209, 0.925695, 0.995862, 1.10654, 1.28259", \
            "1.52713, 1.53801, 1.55366, 1.57486, 1.60318, 1.63999, 1.68643, 1.74563, 1.8223, 1.93469, 2.11137", \
            "3.06365, 3.08031, 3.10453, 3.13797, 3.18357, 3.24393, 3.32065, 3.41731, 3.5345, 3.67981, 3.87002", \
            "6.29584, 6.32, 6.35559, 6.4055, 6.47487, 6.56913, 6.69267, 6.85246, 7.04883, 7.29043, 7.58604", \
            "13.647, 13.6804, 13.7302, 13.8008, 13.9004, 14.038, 14.2222, 14.4674, 14.7788, 15.1725, 15.6611" \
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
            "10.6661, 10.6951, 10.7378, 10.7974, 10.8799, 10.9912, 11.1366, 11.3255, 11.5609, 11.856, 12.2233", \
            "10.6458, 10.6747, 10.7175, 10.7771, 10.8595, 10.971, 11.1164, 11.3053, 11.5406, 11.8358, 12.2031", \
            "10.6165, 10.6455, 10.6882, 10.7478, 10.8303, 10.9417, 11.0871, 11.2761, 11.5115, 11.8066, 12.174", \
            "10.588, 10.6169, 10.6596, 10.7192, 10.8017, 10.913, 11.0585, 11.2474, 11.4828, 11.7779, 12.1453", \
            "10.594, 10.6229, 10.6655, 10.7251, 10.8075, 10.9188, 11.0642, 11.2532, 11.4885, 11.7836, 12.1509", \
            "10.7163, 10.7451, 10.7878, 10.8473, 10.9297, 11.0411, 11.1864, 11.3753, 11.6107, 11.9058, 12.2731", \
            "11.1374, 11.1663, 11.209, 11.2685, 11.3509, 11.4622, 11.6076, 11.7965, 12.0318, 12.327, 12.6943", \
            "12.2923, 12.3212, 12.3638, 12.4234, 12.5058, 12.6171, 12.7625, 12.9514, 13.1867, 13.4818, 13.8491", \
            "15.2226, 15.2515, 15.2942, 15.3537, 15.4361, 15.5474, 15.6928, 15.8817, 16.117, 16.4122, 16.7794", \
            "21.3115, 21.3404, 21.383, 21.4426, 21.525, 21.6363, 21.7816, 21.9706, 22.2059, 22.5009, 22.8683", \
            "33.2001, 33.2292, 33.2719, 33.3315, 33.4141, 33.5257, 33.6714, 33.8608, 34.0966, 34.3925, 34.7608" \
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
            "0.0331012, 0.0367749, 0.0425691, 0.0515577, 0.0660029, 0.0896227, 0.128033, 0.191086, 0.29089, 0.450307, 0.704902", \
            "0.0331183, 0.0367969, 0.0425767, 0.0515697, 0.0660102, 0.0896344, 0.128036, 0.191099, 0.290861, 0.450398, 0.705051", \
            "0.0331394, 0.0368197, 0.0426008, 0.051593, 0.0660198, 0.0896557, 0.12805, 0.191108, 0.290872, 0.450399, 0.705041", \
            "0.0331516, 0.0368259, 0.0426239, 0.0515933, 0.0660401, 0.0896531, 0.12804, 0.191076, 0.290866, 0.450256, 0.704903", \
            "0.0331556, 0.0368399, 0.0426382, 0.0516359, 0.0660777, 0.0896618, 0.128018, 0.191034, 0.290756, 0.450219, 0.704691", \
            "0.0380247, 0.0414229, 0.0467057, 0.054948, 0.0684497, 0.0910869, 0.128681, 0.191214, 0.290727, 0.450035, 0.704507", \
            "0.0577638, 0.0620258, 0.0682111, 0.0768401, 0.0893776, 0.108742, 0.141147, 0.198054, 0.293402, 0.450644, 0.704455", \
            "0.0934931, 0.100235, 0.109869, 0.122614, 0.139523, 0.162054, 0.192635, 0.239604, 0.32006, 0.462938, 0.708621", \
            "0.15591, 0.166812, 0.182968, 0.2046, 0.233307, 0.269871, 0.315173, 0.373239, 0.448696, 0.563213, 0.768313", \
            "0.271183, 0.287323, 0.310943, 0.344594, 0.391088, 0.453161, 0.5323, 0.630494, 0.747066, 0.89169, 1.08125", \
            "0.500274, 0.520434, 0.551423, 0.596868, 0.66263, 0.755041, 0.87909, 1.04177, 1.24146, 1.4831, 1.77238" \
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
            "0.490216, 0.507602, 0.533571, 0.57046, 0.621442, 0.689582, 0.776768, 0.887362, 1.02207, 1.18715, 1.39389", \
            "0.490372, 0.507685, 0.533503, 0.570435, 0.621309, 0.689492, 0.776927, 0.887322, 1.02222, 1.1879, 1.39494", \
            "0.490396, 0.507673, 0.533515, 0.570375, 0.621412, 0.689484, 0.776944, 0.887396, 1.02191, 1.18725, 1.39471", \
            "0.490394, 0.507689, 0.533529, 0.570418, 0.621428, 0.689606, 0.777023, 0.887501, 1.0218, 1.18795, 1.3938", \
            "0.490323, 0.507602, 0.533586, 0.570373, 0.621438, 0.689548, 0.776959, 0.887477, 1.02187, 1.18736, 1.39499", \
            "0.490353, 0.507651, 0.533541, 0.570456, 0.621359, 0.689477, 0.776957, 0.887421, 1.02143, 1.18732, 1.39497", \
            "0.490126, 0.507639, 0.533583, 0.570369, 0.621432, 0.689589, 0.776896, 0.887492, 1.02225, 1.18777, 1.3948", \
            "0.490344, 0.507594, 0.533577, 0.570379, 0.621363, 0.689603, 0.776875, 0.887462, 1.02214, 1.18761, 1.39413", \
            "0.490302, 0.507683, 0.533534, 0.570406, 0.621367, 0.689603, 0.776942, 0.887517, 1.02242, 1.18751, 1.39482", \
            "0.490357, 0.507676, 0.533623, 0.570449, 0.621403, 0.689615, 0.776811, 0.887498, 1.02161, 1.18792, 1.39487", \
            "0.492192, 0.509497, 0.535503, 0.57244, 0.623433, 0.691826, 0.779497, 0.890347, 1.02507, 1.19135, 1.39862" \
          );
        }
      }
    }
  }
}
