/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 43bf20bea13ed0cfe39e5ffc10295f83e8326e42b3e599c07c9806c30935ed0d
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t408__lsdcvs_1 spec c93b487aff8a6ccfa01e3c54989893f27ce7edc1e9fdec344b6be22b242ead00 pex f660f23b648b39531b1bcf5eb31d26a7111949f402394f5e3450b21e1e697679
 * all 2dc000db1f1dfcc4c570d35f7b6923e89b8aef49ef1e1d3d3181d4b247e45c9a
 * output library 29613cfb901684d3245beea5106c801b3a4e5cdf84b8c802b2ba0c74c64c5b2a
 * output cell ostrack_t408__lsdcvs_1 4a5d60c5f52b9652d91cf7e7b8389ba9f307f7559fcbf530cf8405b3322b3e26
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
  cell ("ostrack_t408__lsdcvs_1") {
    area : 86.3328;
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
      capacitance : 0.0166539;
      rise_capacitance : 0.0178749;
      fall_capacitance : 0.0154328;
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
            "0.087536, 0.0880234, 0.0888012, 0.0900092, 0.091914, 0.0949279, 0.0996517, 0.107192, 0.118943, 0.137631, 0.167474", \
            "0.0876621, 0.0881496, 0.088927, 0.0901346, 0.0920392, 0.0950525, 0.0997756, 0.107315, 0.119062, 0.137748, 0.167589", \
            "0.0876417, 0.0881292, 0.0889066, 0.0901143, 0.0920193, 0.0950343, 0.0997598, 0.107301, 0.11905, 0.137736, 0.167575", \
            "0.0867321, 0.0872206, 0.0879998, 0.0892101, 0.0911193, 0.0941416, 0.0988802, 0.10644, 0.118211, 0.136915, 0.166767", \
            "0.0843915, 0.0848797, 0.0856585, 0.0868685, 0.0887799, 0.0918095, 0.0965658, 0.104158, 0.115969, 0.134716, 0.164603", \
            "0.0815424, 0.0820242, 0.0827955, 0.0839973, 0.0859029, 0.0889313, 0.0936944, 0.101305, 0.113148, 0.131934, 0.161861", \
            "0.0794785, 0.0799495, 0.0807065, 0.0818904, 0.0837744, 0.0867823, 0.0915283, 0.0991278, 0.110967, 0.129763, 0.159709", \
            "0.0796205, 0.0800762, 0.0808117, 0.0819664, 0.0838126, 0.0867743, 0.0914718, 0.099024, 0.110825, 0.129589, 0.159518", \
            "0.0847386, 0.0851605, 0.085849, 0.0869476, 0.088725, 0.0916045, 0.0962035, 0.103642, 0.115325, 0.133977, 0.163809", \
            "0.101745, 0.102082, 0.102655, 0.103607, 0.105212, 0.107899, 0.112293, 0.119506, 0.130942, 0.149315, 0.178857", \
            "0.146984, 0.147195, 0.147578, 0.148261, 0.149503, 0.151742, 0.155637, 0.162335, 0.173259, 0.191095, 0.220046" \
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
            "0.116449, 0.115781, 0.114734, 0.113153, 0.110735, 0.10704, 0.101462, 0.0928982, 0.0800273, 0.0601614, 0.0291397", \
            "0.116125, 0.115456, 0.114411, 0.112831, 0.110412, 0.106717, 0.10114, 0.0925767, 0.0797061, 0.0598404, 0.0288186", \
            "0.11559, 0.114921, 0.113876, 0.112296, 0.109878, 0.106183, 0.100606, 0.0920427, 0.0791723, 0.0593066, 0.0282856", \
            "0.114831, 0.11416, 0.113114, 0.111533, 0.109115, 0.10542, 0.0998423, 0.0912791, 0.0784088, 0.0585433, 0.0275214", \
            "0.113941, 0.11327, 0.112224, 0.110643, 0.108223, 0.104528, 0.0989502, 0.0903865, 0.0775158, 0.0576502, 0.0266285", \
            "0.113117, 0.112448, 0.111401, 0.10982, 0.1074, 0.103704, 0.0981267, 0.0895624, 0.0766913, 0.0568256, 0.0258031", \
            "0.112446, 0.111776, 0.110729, 0.109148, 0.106729, 0.103032, 0.0974549, 0.0888906, 0.0760194, 0.0561532, 0.0251313", \
            "0.111847, 0.111177, 0.110131, 0.10855, 0.106131, 0.102434, 0.0968566, 0.0882927, 0.0754207, 0.0555547, 0.0245321", \
            "0.112541, 0.11187, 0.110823, 0.109241, 0.106821, 0.103126, 0.0975477, 0.0889838, 0.0761124, 0.0562467, 0.0252242", \
            "0.11608, 0.11541, 0.114363, 0.112781, 0.110362, 0.106665, 0.101087, 0.092523, 0.0796526, 0.0597865, 0.0287647", \
            "0.125725, 0.125054, 0.124006, 0.122424, 0.120002, 0.116303, 0.110722, 0.102153, 0.0892776, 0.0694063, 0.0383784" \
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
            "0.108587, 0.112467, 0.118312, 0.126815, 0.139419, 0.158366, 0.187093, 0.232186, 0.301975, 0.412572, 0.588706", \
            "0.112925, 0.116805, 0.122652, 0.131156, 0.143765, 0.16272, 0.191453, 0.236555, 0.306348, 0.416944, 0.593077", \
            "0.124221, 0.128103, 0.133951, 0.142457, 0.15507, 0.174033, 0.202778, 0.247889, 0.317689, 0.428277, 0.604399", \
            "0.152995, 0.156876, 0.162721, 0.17122, 0.183824, 0.202778, 0.231521, 0.276649, 0.346464, 0.457054, 0.633166", \
            "0.225749, 0.229609, 0.235424, 0.243883, 0.256436, 0.275337, 0.304048, 0.349165, 0.419007, 0.529621, 0.705728", \
            "0.404635, 0.408839, 0.415045, 0.423868, 0.436687, 0.45574, 0.4845, 0.529624, 0.599479, 0.710141, 0.88632", \
            "0.781593, 0.787874, 0.796996, 0.809497, 0.826518, 0.849484, 0.880894, 0.927199, 0.997346, 1.10805, 1.2842", \
            "1.53694, 1.5469, 1.56139, 1.58129, 1.60824, 1.64376, 1.68908, 1.74741, 1.82363, 1.93596, 2.1127", \
            "3.07927, 3.09469, 3.11736, 3.14906, 3.19279, 3.25124, 3.32624, 3.4214, 3.53741, 3.68187, 3.87171", \
            "6.31393, 6.33654, 6.37029, 6.41795, 6.48503, 6.57701, 6.69829, 6.85602, 7.05066, 7.2909, 7.5855", \
            "13.6562, 13.6877, 13.7352, 13.8031, 13.8997, 14.0342, 14.2155, 14.4579, 14.7668, 15.1585, 15.6453" \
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
            "10.8227, 10.85, 10.8904, 10.9476, 11.0275, 11.1364, 11.2797, 11.4671, 11.7017, 11.9967, 12.365", \
            "10.8022, 10.8294, 10.87, 10.9272, 11.0071, 11.116, 11.2594, 11.4469, 11.6814, 11.9765, 12.3446", \
            "10.7727, 10.7999, 10.8404, 10.8976, 10.9775, 11.0866, 11.23, 11.4174, 11.652, 11.9471, 12.3153", \
            "10.7433, 10.7706, 10.8111, 10.8683, 10.9482, 11.0571, 11.2004, 11.3879, 11.6225, 11.9176, 12.2858", \
            "10.7484, 10.7757, 10.8161, 10.8732, 10.953, 11.0619, 11.2052, 11.3927, 11.6273, 11.9224, 12.2905", \
            "10.8698, 10.8971, 10.9375, 10.9946, 11.0744, 11.1833, 11.3267, 11.5141, 11.7486, 12.0436, 12.4119", \
            "11.2896, 11.3167, 11.3573, 11.4143, 11.4941, 11.603, 11.7463, 11.9337, 12.1683, 12.4633, 12.8315", \
            "12.4413, 12.4685, 12.5089, 12.566, 12.6459, 12.7547, 12.8981, 13.0854, 13.3199, 13.615, 13.9831", \
            "15.3915, 15.4188, 15.4592, 15.5163, 15.5961, 15.705, 15.8483, 16.0357, 16.2702, 16.5653, 16.9334", \
            "21.5738, 21.601, 21.6415, 21.6986, 21.7784, 21.8873, 22.0306, 22.2179, 22.4525, 22.7475, 23.1156", \
            "33.6824, 33.7097, 33.7502, 33.8074, 33.8874, 33.9966, 34.1402, 34.328, 34.5632, 34.8589, 35.228" \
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
            "0.0365184, 0.0401614, 0.0459372, 0.0549792, 0.0695451, 0.0933416, 0.131966, 0.19525, 0.29524, 0.455076, 0.710188", \
            "0.0365398, 0.0401716, 0.0459365, 0.0549822, 0.0695514, 0.0933636, 0.131973, 0.19524, 0.295242, 0.455103, 0.710225", \
            "0.0365371, 0.0401826, 0.0459624, 0.0549929, 0.0695642, 0.0933689, 0.131975, 0.195257, 0.295278, 0.455023, 0.710136", \
            "0.0365465, 0.040188, 0.0459609, 0.0549946, 0.0695668, 0.0933686, 0.131951, 0.195208, 0.295215, 0.455038, 0.710145", \
            "0.0365604, 0.0401971, 0.0459772, 0.0550312, 0.0695966, 0.0933598, 0.131946, 0.195165, 0.295152, 0.454815, 0.709796", \
            "0.0411173, 0.0444602, 0.049746, 0.0580965, 0.0717885, 0.0947028, 0.132558, 0.19536, 0.295062, 0.454656, 0.709672", \
            "0.0615189, 0.0654664, 0.071332, 0.0796551, 0.0920301, 0.111562, 0.144388, 0.201815, 0.29766, 0.455261, 0.709637", \
            "0.099526, 0.105659, 0.114503, 0.126444, 0.142761, 0.164797, 0.195155, 0.242438, 0.323566, 0.467267, 0.713603", \
            "0.166065, 0.176157, 0.191197, 0.211652, 0.238752, 0.27429, 0.318919, 0.376368, 0.451626, 0.566626, 0.772766", \
            "0.287296, 0.30256, 0.3252, 0.357026, 0.402041, 0.462517, 0.539986, 0.636353, 0.751985, 0.895734, 1.08523", \
            "0.520638, 0.540309, 0.570414, 0.614529, 0.678595, 0.769102, 0.890923, 1.05153, 1.24927, 1.48954, 1.7781" \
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
            "0.510684, 0.527412, 0.552248, 0.587439, 0.636957, 0.703443, 0.789454, 0.899196, 1.03305, 1.19841, 1.40611", \
            "0.510941, 0.527445, 0.552151, 0.587523, 0.636787, 0.703544, 0.789384, 0.899155, 1.03294, 1.19879, 1.40705", \
            "0.511019, 0.527374, 0.552155, 0.587535, 0.63693, 0.703487, 0.789527, 0.899033, 1.03309, 1.19893, 1.40688", \
            "0.510746, 0.527408, 0.552175, 0.587517, 0.636953, 0.703481, 0.789402, 0.899171, 1.03333, 1.19942, 1.40707", \
            "0.510957, 0.527418, 0.552137, 0.587536, 0.636962, 0.703431, 0.789533, 0.899101, 1.03315, 1.19901, 1.40692", \
            "0.510921, 0.527421, 0.552177, 0.587514, 0.636903, 0.703378, 0.789551, 0.898989, 1.03325, 1.19938, 1.40677", \
            "0.511018, 0.527388, 0.552142, 0.587608, 0.636934, 0.703522, 0.789504, 0.899191, 1.03288, 1.19853, 1.40613", \
            "0.510833, 0.527217, 0.552368, 0.587484, 0.636957, 0.703361, 0.789497, 0.899045, 1.03314, 1.19928, 1.40679", \
            "0.510838, 0.527464, 0.552185, 0.58757, 0.636863, 0.703434, 0.78952, 0.899135, 1.03351, 1.19913, 1.40703", \
            "0.51094, 0.527317, 0.552078, 0.587643, 0.636813, 0.703467, 0.78951, 0.899197, 1.03343, 1.19867, 1.40704", \
            "0.512778, 0.529394, 0.554279, 0.589664, 0.639006, 0.705834, 0.792094, 0.902052, 1.03596, 1.2021, 1.41123" \
          );
        }
      }
    }
  }
}
