/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 43bf20bea13ed0cfe39e5ffc10295f83e8326e42b3e599c07c9806c30935ed0d
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t272__lsdcvs_1 spec 2cc54d66d57eeabe58d1f82c3dd21955a00a224c12fdae768bdcb1604e1838d5 pex 7371bb9cd23a07814976ab4f16b26e0d1ea2e36d3b90d6340fb949b8a13cb26d
 * all 3733dc99d23fcf56b63dab36c937ac77121b42907d0299bf3a8dbcbf74eb885d
 * output library 23ac85b2f75daa3563b2f178025bdb8df5f1b9b4ace4fe0724b4115449f51887
 * output cell ostrack_t272__lsdcvs_1 ebf119645acc8a105d7a9f89d5453c63ac4e3081961325f3c653f7393701281d
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v90: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.9 V
 * slew index (ns, 20-80 %, input ramp linear): 0.005, 0.0126, 0.0315, 0.0792, 0.199, 0.5, 1.26, 3.15, 7.92, 19.9, 50
 * load index (pF): 0.0005, 0.000792, 0.00126, 0.00199, 0.00315, 0.005, 0.00792, 0.0126, 0.0199, 0.0315, 0.05
 * grids (spec.yaml liberty): slews geometric from max_transition/10000 to max_transition, loads from 0.0005 pF to max_capacitance;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 50 ns, max_capacitance 0.05 pF, max_fanout 10 (library defaults and every pin).
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * each edge starts from the DC operating point of the state before it;
 * internal_power = supply energy from the start of the input ramp to the end of the settled window
 *   - the old state's DC power up to the output's 50 % crossing - the new state's after it
 *   - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear itl1=10000; max step = (ramp + window)/500; settled = output within 0.5 % of VDD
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
      capacitance : 0.0138872;
      rise_capacitance : 0.0151313;
      fall_capacitance : 0.0126432;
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
            "0.086703, 0.08719, 0.0879687, 0.089181, 0.0910917, 0.0941083, 0.0988347, 0.10637, 0.118106, 0.136775, 0.166589", \
            "0.0868312, 0.08732, 0.088097, 0.0893088, 0.0912181, 0.0942344, 0.0989594, 0.106491, 0.118225, 0.136891, 0.166697", \
            "0.0868189, 0.0873079, 0.0880851, 0.0892946, 0.0912041, 0.094221, 0.0989464, 0.106481, 0.118218, 0.136882, 0.166689", \
            "0.0859093, 0.086398, 0.087178, 0.0883929, 0.0903042, 0.0933283, 0.0980649, 0.105618, 0.117376, 0.136058, 0.165887", \
            "0.0836253, 0.0841142, 0.0848946, 0.0861074, 0.0880217, 0.0910516, 0.0958047, 0.103388, 0.115187, 0.133913, 0.163775", \
            "0.0808845, 0.0813613, 0.0821306, 0.0833346, 0.0852413, 0.0882675, 0.0930267, 0.100628, 0.112457, 0.131226, 0.161122", \
            "0.0789674, 0.0794348, 0.080187, 0.081367, 0.0832473, 0.0862555, 0.090996, 0.0985809, 0.110399, 0.129172, 0.159091", \
            "0.0792445, 0.0796946, 0.080424, 0.0815709, 0.0834059, 0.0863619, 0.0910491, 0.0985909, 0.110378, 0.129121, 0.159024", \
            "0.0845457, 0.0849546, 0.0856302, 0.0867161, 0.0884809, 0.0913463, 0.0959308, 0.103353, 0.115016, 0.13364, 0.163433", \
            "0.101843, 0.102158, 0.102704, 0.10363, 0.105213, 0.107879, 0.112255, 0.119451, 0.130866, 0.149209, 0.178713", \
            "0.147536, 0.147719, 0.14807, 0.148711, 0.149909, 0.152106, 0.155972, 0.162647, 0.173554, 0.191365, 0.220294" \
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
            "0.114731, 0.114053, 0.113, 0.111397, 0.108957, 0.105239, 0.0996446, 0.0910696, 0.078192, 0.0583358, 0.0273134", \
            "0.114404, 0.113727, 0.112674, 0.111075, 0.108632, 0.104916, 0.09932, 0.0907459, 0.0778689, 0.0580055, 0.0269901", \
            "0.113865, 0.113196, 0.112134, 0.110535, 0.108097, 0.104377, 0.0987809, 0.0902072, 0.0773369, 0.0574662, 0.0264454", \
            "0.113104, 0.112436, 0.111373, 0.109776, 0.107339, 0.10362, 0.0980219, 0.089448, 0.0765745, 0.0567078, 0.025685", \
            "0.112212, 0.111531, 0.110471, 0.108874, 0.106436, 0.102714, 0.0971184, 0.0885437, 0.0756693, 0.0558043, 0.0247807", \
            "0.111374, 0.110693, 0.109636, 0.10804, 0.105601, 0.101878, 0.0962821, 0.0877084, 0.0748308, 0.0549666, 0.0239441", \
            "0.110706, 0.110032, 0.10898, 0.107378, 0.104933, 0.101214, 0.095618, 0.0870424, 0.0741677, 0.0543014, 0.0232816", \
            "0.110139, 0.109461, 0.108405, 0.106809, 0.104364, 0.100645, 0.0950483, 0.0864718, 0.0735952, 0.0537326, 0.0227106", \
            "0.111003, 0.110317, 0.109259, 0.107664, 0.105218, 0.101497, 0.0959009, 0.0873253, 0.0744494, 0.0545862, 0.0235658", \
            "0.114625, 0.113954, 0.112885, 0.111274, 0.108831, 0.105108, 0.0995107, 0.0909359, 0.0780618, 0.0581993, 0.027184", \
            "0.124496, 0.123801, 0.12273, 0.121132, 0.118683, 0.114954, 0.109354, 0.100774, 0.0878994, 0.0680297, 0.0370089" \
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
            "0.104103, 0.10826, 0.114422, 0.123244, 0.136133, 0.155291, 0.18415, 0.229333, 0.299184, 0.409818, 0.585986", \
            "0.108498, 0.112654, 0.118818, 0.127643, 0.140535, 0.159697, 0.188563, 0.23375, 0.303604, 0.414244, 0.590333", \
            "0.119904, 0.124062, 0.130231, 0.139057, 0.151946, 0.171121, 0.199993, 0.245185, 0.315042, 0.425688, 0.601773", \
            "0.148802, 0.152959, 0.159126, 0.167946, 0.180832, 0.199982, 0.228845, 0.274045, 0.343909, 0.45453, 0.630684", \
            "0.221707, 0.225853, 0.231985, 0.240764, 0.253592, 0.272693, 0.301502, 0.346676, 0.416561, 0.52721, 0.703287", \
            "0.400415, 0.405, 0.411639, 0.420885, 0.434038, 0.453322, 0.482204, 0.527357, 0.597229, 0.707958, 0.884081", \
            "0.775353, 0.782285, 0.792186, 0.805567, 0.823437, 0.847152, 0.879053, 0.925564, 0.99575, 1.10641, 1.28256", \
            "1.52665, 1.53753, 1.55322, 1.57441, 1.60269, 1.63954, 1.68603, 1.7453, 1.82206, 1.93446, 2.11113", \
            "3.06284, 3.07965, 3.10394, 3.13731, 3.18291, 3.24324, 3.32, 3.41668, 3.53395, 3.6794, 3.86981", \
            "6.29513, 6.31933, 6.35508, 6.40485, 6.47426, 6.56856, 6.69208, 6.85195, 7.04815, 7.28991, 7.5855", \
            "13.6455, 13.6791, 13.7288, 13.7992, 13.8992, 14.0368, 14.2209, 14.466, 14.7773, 15.1712, 15.6596" \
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
            "10.6659, 10.6949, 10.7374, 10.7968, 10.8793, 10.9905, 11.1359, 11.3246, 11.5599, 11.8547, 12.2219", \
            "10.6448, 10.6739, 10.7165, 10.7759, 10.8583, 10.9696, 11.1149, 11.3039, 11.5392, 11.8339, 12.201", \
            "10.6149, 10.644, 10.6866, 10.746, 10.8285, 10.9399, 11.0852, 11.274, 11.5096, 11.8042, 12.1713", \
            "10.5862, 10.6153, 10.6578, 10.7172, 10.7997, 10.911, 11.0561, 11.245, 11.4802, 11.7754, 12.1427", \
            "10.59, 10.6188, 10.6614, 10.7208, 10.8033, 10.9145, 11.0597, 11.2487, 11.484, 11.7787, 12.146", \
            "10.7104, 10.7393, 10.7818, 10.8413, 10.9237, 11.035, 11.1801, 11.3691, 11.6041, 11.8994, 12.2663", \
            "11.1314, 11.1604, 11.2028, 11.2626, 11.3446, 11.4561, 11.6013, 11.7902, 12.0251, 12.3201, 12.6872", \
            "12.2899, 12.3186, 12.361, 12.4204, 12.503, 12.614, 12.7593, 12.9481, 13.1834, 13.4782, 13.8453", \
            "15.2221, 15.2512, 15.2935, 15.353, 15.4354, 15.5466, 15.6919, 15.8806, 16.1158, 16.4108, 16.7779", \
            "21.3106, 21.3397, 21.382, 21.4415, 21.524, 21.6353, 21.7806, 21.9692, 22.2043, 22.4993, 22.8666", \
            "33.1987, 33.228, 33.2704, 33.3301, 33.4124, 33.5241, 33.6697, 33.8587, 34.0945, 34.3902, 34.7581" \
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
            "0.0333223, 0.0369206, 0.042711, 0.0517159, 0.0661768, 0.0897328, 0.128183, 0.191293, 0.291174, 0.45081, 0.70567", \
            "0.0332964, 0.0369302, 0.0426877, 0.0517294, 0.0661876, 0.0897425, 0.12819, 0.191301, 0.291232, 0.450672, 0.706287", \
            "0.0333287, 0.0369341, 0.0427125, 0.0517351, 0.0661323, 0.0898066, 0.128183, 0.191327, 0.291166, 0.450585, 0.70629", \
            "0.0333117, 0.0369896, 0.0427966, 0.0517533, 0.0661882, 0.0897916, 0.128166, 0.191235, 0.291054, 0.450697, 0.70605", \
            "0.033358, 0.0370026, 0.0427971, 0.0517569, 0.0661845, 0.0897897, 0.128163, 0.191105, 0.290988, 0.450659, 0.706036", \
            "0.0382033, 0.0416878, 0.0469135, 0.0551604, 0.0686207, 0.09122, 0.128756, 0.191315, 0.290853, 0.450192, 0.705736", \
            "0.0582444, 0.0624329, 0.0685097, 0.0773338, 0.0897886, 0.109061, 0.141401, 0.198358, 0.293718, 0.451265, 0.706013", \
            "0.0941348, 0.100858, 0.110552, 0.123302, 0.140292, 0.162616, 0.1932, 0.240262, 0.32073, 0.463787, 0.710258", \
            "0.156492, 0.168166, 0.184158, 0.20566, 0.2342, 0.271063, 0.316104, 0.374136, 0.449653, 0.564293, 0.769832", \
            "0.272838, 0.287937, 0.312264, 0.34546, 0.392322, 0.454277, 0.533725, 0.631948, 0.748145, 0.892753, 1.08217", \
            "0.501983, 0.522379, 0.553543, 0.59838, 0.663877, 0.756238, 0.880768, 1.04281, 1.24374, 1.48519, 1.77489" \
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
            "0.494028, 0.510409, 0.535225, 0.572067, 0.623473, 0.692299, 0.779347, 0.890575, 1.02327, 1.19101, 1.39742", \
            "0.493113, 0.511678, 0.535624, 0.572664, 0.622398, 0.692473, 0.77798, 0.890651, 1.02462, 1.18898, 1.39756", \
            "0.492589, 0.509831, 0.535607, 0.572768, 0.623707, 0.691098, 0.777903, 0.888421, 1.02451, 1.19075, 1.3964", \
            "0.494116, 0.509122, 0.535963, 0.571591, 0.622687, 0.691082, 0.779544, 0.890421, 1.0249, 1.19063, 1.39795", \
            "0.493522, 0.510425, 0.536386, 0.571883, 0.62303, 0.691567, 0.778406, 0.890652, 1.0249, 1.18795, 1.39809", \
            "0.493572, 0.510142, 0.536257, 0.572883, 0.623909, 0.691172, 0.779084, 0.889352, 1.02506, 1.19049, 1.39642", \
            "0.492647, 0.510021, 0.535931, 0.573012, 0.623309, 0.691152, 0.778363, 0.889701, 1.02491, 1.18951, 1.39644", \
            "0.493746, 0.509439, 0.537132, 0.572695, 0.624071, 0.690669, 0.779455, 0.890246, 1.02439, 1.18839, 1.3968", \
            "0.492452, 0.510018, 0.535125, 0.571449, 0.623087, 0.690443, 0.779175, 0.89057, 1.02319, 1.1893, 1.39891", \
            "0.492694, 0.510236, 0.534882, 0.572073, 0.623927, 0.691206, 0.778315, 0.888606, 1.02466, 1.19012, 1.39833", \
            "0.494244, 0.512963, 0.537751, 0.574507, 0.625236, 0.693454, 0.780797, 0.891293, 1.02597, 1.19391, 1.40297" \
          );
        }
      }
    }
  }
}
