/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__buf_1 spec d6688e43733498698231693e424dc47fab963a228b32d4291a83f7bed80e6b52 pex 77d78956599c6cc4754f81472a1e109cd0d899841a9ca587fbf9294d5bc0a8ca
 * cell ostrack_t272__buf_2 spec 30f0a9163dd2bc4cb39d790a81635810355a76a27d4f8b9c1e183faf7bfc2e4c pex e6b1ff76c66c7bf9983d30fcf4dee15dcccfb7d3780b6ca93943658bf845a785
 * cell ostrack_t272__buf_4 spec 67268b00bda05002a7785f8dcb4ea6729e399128fd4f8118afa919ca5f9b09ce pex da982cac2bb24fd5987f8730629ed8193e3e63c3fcbe1521ac56870414193c5e
 * cell ostrack_t272__fill_1 spec 8ca810cc24defd36457ada968ecc2b9df0060ee11b00d84a52ce70849c0bb20b pex d4241ddc6d6b770654dc86ff6be7bff25ba4198c7accda25971ae570d26001e5
 * cell ostrack_t272__fill_2 spec 10805f5b6e7b57fc09feb8c39ed8123a8aa6b6d6b100c0fed7aeac4027920c80 pex 2d4b29bf2da1d81f8df8bdbc8b09dbc1605d2d6f6f440e26902a3c5afc747e6b
 * cell ostrack_t272__fill_4 spec 9181a96719f1fda3a6e10cee75ca61bc2ecb63ec4b0ddb9645c5bd221e80065a pex c38fc66485b39f806ae384dcac3b3d597f4ef73381efaf3192ac10113237cdcb
 * cell ostrack_t272__tap_1 spec 186db4a424cc86c2de31764faa712d01782964536f7346065e237e28a1c724db pex d70c55931c4d71cb34b6a496dd55053e2f9f25f93aeb1f5e02be595b58c5e461
 * cell ostrack_t272__tiehi_1 spec 99ee9281073d660b3d3ba9f8ebf04eaa7260f6a790154bab96738d355fab05d2 pex 2cffe7bd9f8b091838cde2b595fb61b80adb5c7a73f24ea704e881dba2019d56
 * cell ostrack_t272__tielo_1 spec 35273b1d9cedc1b200c1d3ce180d68eaf51820f51bb68be546896568526b633a pex 16e3417552decff15cd29e400f9508a93c1382a7d7021f165303de31048be7e3
 * all fb4ecc1884de9b2db67c76bf9994a29a0fe4f346ebbf53e0b95aca8c57327077
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5
 * load index (pF): 0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167
 * grids: 1.8 V = kit hd tt_025C_1v80 grid; sub-threshold = 5 ns..5 us x corner time scale
 *   (reference-inverter speed vs tt_027C_0v40, half-decade steps), loads 0.5..50 fF.
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
 */
library ("ostrack_t272__tt_027C_1v80") {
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
  default_max_transition : 1.5;
  default_max_capacitance : 0.167;
  default_operating_conditions : "tt_027C_1v80";
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  operating_conditions ("tt_027C_1v80") {
    process : 1;
    temperature : 27;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  lu_table_template (ostrack_del_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  power_lut_template (ostrack_pwr_9x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  cell ("ostrack_t272__buf_1") {
    area : 6.256;
    cell_leakage_power : 0.00124953;
    leakage_power () {
      value : 0.00125031;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124874;
      when : "A";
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
      capacitance : 0.00333988;
      rise_capacitance : 0.00344759;
      fall_capacitance : 0.00323217;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.00770095, 0.00870554, 0.0107496, 0.0147547, 0.0226961, 0.0387197, 0.0704465, 0.138825, 0.27499", \
            "0.00757592, 0.00857903, 0.0106222, 0.0146298, 0.0225708, 0.0385981, 0.0703381, 0.138702, 0.274879", \
            "0.00739069, 0.00838728, 0.0104198, 0.014422, 0.0215084, 0.0384085, 0.0701814, 0.138526, 0.274728", \
            "0.00711999, 0.00809877, 0.0101043, 0.0140871, 0.021323, 0.0381211, 0.0699715, 0.138297, 0.274552", \
            "0.00684111, 0.00779617, 0.00976764, 0.0137234, 0.0211884, 0.0378089, 0.0697975, 0.138076, 0.274438", \
            "0.00672618, 0.0076576, 0.00959219, 0.0135092, 0.0212526, 0.0376013, 0.0698165, 0.137975, 0.274575", \
            "0.00697076, 0.00787859, 0.00977534, 0.013645, 0.0215208, 0.0376965, 0.0702137, 0.138166, 0.275228", \
            "0.00788976, 0.00877513, 0.0106339, 0.014451, 0.0222955, 0.0380106, 0.0711959, 0.13895, 0.276784", \
            "0.010108, 0.0109711, 0.0127909, 0.0165502, 0.0243272, 0.0403952, 0.0701043, 0.140944, 0.279811" \
          );
        }
        fall_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0175993, 0.0168515, 0.0152312, 0.0117408, 0.00428942, -0.0114354, -0.0447055, -0.111337, -0.254437", \
            "0.0173256, 0.0165796, 0.0149587, 0.0114694, 0.00402026, -0.0117051, -0.0449555, -0.111602, -0.254688", \
            "0.0170165, 0.0162653, 0.0146407, 0.0111513, 0.003086, -0.0120176, -0.0452415, -0.111914, -0.254968", \
            "0.0167245, 0.015965, 0.0143285, 0.0108358, 0.00287851, -0.0123202, -0.0454887, -0.112197, -0.255193", \
            "0.016495, 0.0157215, 0.0140687, 0.0105732, 0.00278943, -0.0125237, -0.0455879, -0.112358, -0.255241", \
            "0.0164797, 0.0156869, 0.0140086, 0.0104987, 0.00293836, -0.0125443, -0.0454294, -0.11231, -0.254968", \
            "0.0168921, 0.0160781, 0.014369, 0.0108281, 0.00338863, -0.012203, -0.0448611, -0.111902, -0.254156", \
            "0.0180446, 0.0172092, 0.0154658, 0.0118832, 0.0044309, -0.0115088, -0.0436366, -0.110827, -0.252462", \
            "0.0205526, 0.0196931, 0.0179114, 0.0142775, 0.00677507, -0.00886856, -0.0436127, -0.108476, -0.249335" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.081335, 0.0871022, 0.0984028, 0.119947, 0.161992, 0.246691, 0.419259, 0.775508, 1.51489", \
            "0.0840224, 0.0897854, 0.101081, 0.122635, 0.164674, 0.249392, 0.421959, 0.778203, 1.51757", \
            "0.0892044, 0.0949383, 0.106189, 0.12771, 0.169785, 0.254538, 0.427151, 0.783412, 1.52279", \
            "0.0989903, 0.104644, 0.115771, 0.137194, 0.179326, 0.264273, 0.43706, 0.79342, 1.53285", \
            "0.114438, 0.120091, 0.131172, 0.152523, 0.194699, 0.279924, 0.452999, 0.809533, 1.54907", \
            "0.130934, 0.136776, 0.148163, 0.169958, 0.212803, 0.298213, 0.47156, 0.828309, 1.56801", \
            "0.144424, 0.150521, 0.162208, 0.184151, 0.226872, 0.313219, 0.487397, 0.844339, 1.58421", \
            "0.145712, 0.152312, 0.164681, 0.187237, 0.230084, 0.316053, 0.490799, 0.849007, 1.58904", \
            "0.116869, 0.124404, 0.138094, 0.16206, 0.205807, 0.291818, 0.466262, 0.824854, 1.56642" \
          );
        }
        cell_fall (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0912762, 0.0956538, 0.103765, 0.118052, 0.143687, 0.192335, 0.289203, 0.490022, 0.904129", \
            "0.0940471, 0.0984207, 0.106533, 0.120825, 0.146442, 0.195091, 0.291993, 0.492786, 0.906917", \
            "0.100246, 0.104605, 0.1127, 0.126989, 0.152447, 0.201255, 0.298203, 0.498948, 0.913148", \
            "0.113299, 0.117631, 0.125694, 0.139971, 0.165546, 0.214297, 0.311345, 0.512034, 0.926336", \
            "0.13894, 0.143243, 0.15128, 0.165576, 0.191293, 0.240137, 0.337353, 0.537947, 0.95244", \
            "0.184047, 0.18861, 0.197067, 0.211823, 0.237957, 0.287061, 0.384506, 0.585018, 0.999802", \
            "0.250544, 0.255765, 0.265155, 0.281187, 0.308869, 0.359473, 0.45753, 0.657984, 1.07315", \
            "0.349613, 0.355944, 0.367108, 0.385275, 0.415005, 0.467069, 0.5663, 0.767776, 1.18332", \
            "0.505663, 0.513274, 0.526738, 0.548365, 0.581728, 0.636466, 0.736697, 0.938402, 1.35573" \
          );
        }
        rise_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0294708, 0.0355502, 0.0484403, 0.0754396, 0.132132, 0.250436, 0.494027, 0.998204, 2.04513", \
            "0.0294705, 0.0355485, 0.0484432, 0.0754404, 0.132138, 0.250435, 0.494023, 0.998215, 2.04513", \
            "0.0294818, 0.0355663, 0.048456, 0.0754477, 0.132113, 0.250436, 0.494027, 0.998207, 2.04513", \
            "0.029549, 0.0356306, 0.0485124, 0.0754821, 0.132121, 0.250431, 0.494025, 0.998219, 2.04513", \
            "0.0305533, 0.0364709, 0.0490639, 0.0757371, 0.132183, 0.250435, 0.494027, 0.99822, 2.04513", \
            "0.0323806, 0.0383651, 0.0510216, 0.0777467, 0.133518, 0.250853, 0.494025, 0.998215, 2.04512", \
            "0.0352081, 0.0410244, 0.0532588, 0.0790954, 0.134702, 0.252587, 0.495203, 0.99822, 2.04512", \
            "0.0398778, 0.0455239, 0.0572684, 0.0820514, 0.136086, 0.253005, 0.496734, 0.999928, 2.04514", \
            "0.04743, 0.0530365, 0.0643039, 0.0877729, 0.139633, 0.254374, 0.497004, 1.00147, 2.04716" \
          );
        }
        fall_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0225964, 0.0262066, 0.0334663, 0.0478391, 0.077143, 0.138678, 0.268172, 0.539043, 1.10184", \
            "0.0225951, 0.0262086, 0.0334648, 0.0478388, 0.0771739, 0.138658, 0.268173, 0.539021, 1.10185", \
            "0.022609, 0.0262203, 0.0334852, 0.0478501, 0.0771112, 0.138674, 0.268174, 0.539025, 1.10182", \
            "0.0226515, 0.0262656, 0.0335354, 0.0478956, 0.0771198, 0.138665, 0.268173, 0.539044, 1.10185", \
            "0.0228437, 0.0264709, 0.0337314, 0.0480462, 0.0771931, 0.138695, 0.268173, 0.539043, 1.10184", \
            "0.0252183, 0.028759, 0.0357868, 0.0496496, 0.0781111, 0.139063, 0.268239, 0.539045, 1.10183", \
            "0.0301632, 0.0336224, 0.0404497, 0.0540011, 0.0820254, 0.141869, 0.269333, 0.539031, 1.10184", \
            "0.0373808, 0.0412287, 0.0481985, 0.0610985, 0.0875578, 0.145485, 0.272009, 0.540661, 1.10195", \
            "0.0460248, 0.0506533, 0.0587208, 0.0721121, 0.097068, 0.151633, 0.274535, 0.542394, 1.10392" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_2") {
    area : 8.7584;
    cell_leakage_power : 0.00178135;
    leakage_power () {
      value : 0.00161552;
      when : "!A";
    }
    leakage_power () {
      value : 0.00194718;
      when : "A";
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
      capacitance : 0.00306425;
      rise_capacitance : 0.00314333;
      fall_capacitance : 0.00298517;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0132208, 0.0141898, 0.0162089, 0.0203002, 0.0284932, 0.0449749, 0.0779989, 0.142673, 0.285772", \
            "0.0131377, 0.0141061, 0.0161244, 0.020215, 0.0284102, 0.0448934, 0.077922, 0.142632, 0.285692", \
            "0.0130104, 0.0139777, 0.015993, 0.0200751, 0.0282627, 0.0447406, 0.0777815, 0.142567, 0.285563", \
            "0.0128278, 0.0137893, 0.0157898, 0.0198397, 0.0279885, 0.0444438, 0.0775174, 0.142462, 0.285367", \
            "0.0126, 0.0135378, 0.0154941, 0.0194744, 0.0275549, 0.0425283, 0.0771111, 0.142362, 0.285108", \
            "0.0125058, 0.0134149, 0.0153198, 0.0192222, 0.027215, 0.0429189, 0.0767273, 0.142527, 0.284897", \
            "0.0127714, 0.0136525, 0.0155061, 0.0193273, 0.0272165, 0.0433795, 0.0766, 0.143242, 0.284917", \
            "0.0137368, 0.0145909, 0.0163945, 0.0201332, 0.0279071, 0.0440418, 0.0754131, 0.14457, 0.285476", \
            "0.0160441, 0.0168695, 0.0186215, 0.0222745, 0.0299209, 0.0459036, 0.0787906, 0.14665, 0.287179" \
          );
        }
        fall_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0234685, 0.0226984, 0.0210818, 0.0177083, 0.0104944, -0.00486581, -0.0371355, -0.106699, -0.244265", \
            "0.0232733, 0.0225029, 0.0208853, 0.017515, 0.0103068, -0.00505457, -0.0373228, -0.106846, -0.244455", \
            "0.0230272, 0.0222554, 0.0206346, 0.0172579, 0.0100525, -0.0053141, -0.0375769, -0.107024, -0.244709", \
            "0.0227689, 0.0219924, 0.0203629, 0.0169713, 0.00975748, -0.00561785, -0.0378684, -0.10718, -0.244983", \
            "0.0225583, 0.0217728, 0.0201234, 0.0166986, 0.00946042, -0.0069875, -0.0381364, -0.107206, -0.245204", \
            "0.0225207, 0.0217099, 0.0200157, 0.0165273, 0.00923835, -0.00666016, -0.038307, -0.106947, -0.245263", \
            "0.0229798, 0.0221351, 0.0203824, 0.0168091, 0.00942865, -0.00609515, -0.0381487, -0.106163, -0.244974", \
            "0.024271, 0.0233851, 0.021565, 0.0178947, 0.0103956, -0.00514875, -0.0386308, -0.104699, -0.244062", \
            "0.0270395, 0.0261006, 0.0241957, 0.0204092, 0.0127678, -0.00291916, -0.0352062, -0.102267, -0.2419" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0852054, 0.0886587, 0.0953241, 0.107657, 0.130596, 0.17477, 0.262528, 0.442107, 0.813861", \
            "0.0880187, 0.0914716, 0.0981355, 0.110466, 0.133408, 0.17757, 0.265339, 0.444917, 0.816674", \
            "0.0933697, 0.0968203, 0.103477, 0.115788, 0.138703, 0.182833, 0.270631, 0.450231, 0.821996", \
            "0.103537, 0.106974, 0.113596, 0.125831, 0.148641, 0.192749, 0.280622, 0.460315, 0.832127", \
            "0.121552, 0.124956, 0.131509, 0.143627, 0.166298, 0.210379, 0.298396, 0.478309, 0.850257", \
            "0.144423, 0.148037, 0.154917, 0.167449, 0.190565, 0.234897, 0.322988, 0.503108, 0.875237", \
            "0.166365, 0.170325, 0.177741, 0.190928, 0.214574, 0.25926, 0.348042, 0.528484, 0.90075", \
            "0.178273, 0.182845, 0.191238, 0.205688, 0.230558, 0.275842, 0.364357, 0.545377, 0.918295", \
            "0.162117, 0.167567, 0.17752, 0.194185, 0.22141, 0.268307, 0.357049, 0.537658, 0.910989" \
          );
        }
        cell_fall (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.107072, 0.11018, 0.115936, 0.125843, 0.142337, 0.170088, 0.219081, 0.312979, 0.506758", \
            "0.110207, 0.113312, 0.119068, 0.128978, 0.145482, 0.173205, 0.222205, 0.31614, 0.509886", \
            "0.116682, 0.119782, 0.125527, 0.135424, 0.151924, 0.17961, 0.22862, 0.322616, 0.516302", \
            "0.129825, 0.132914, 0.138642, 0.14851, 0.164985, 0.192669, 0.241694, 0.335801, 0.529377", \
            "0.155597, 0.158671, 0.164367, 0.174186, 0.190622, 0.218338, 0.26744, 0.361725, 0.555178", \
            "0.204868, 0.207968, 0.213692, 0.22354, 0.240036, 0.267907, 0.317137, 0.411668, 0.604934", \
            "0.281499, 0.285203, 0.291954, 0.303227, 0.321336, 0.350808, 0.401202, 0.496175, 0.689295", \
            "0.393464, 0.397929, 0.406113, 0.419781, 0.441075, 0.473671, 0.526714, 0.623599, 0.817351", \
            "0.565183, 0.570441, 0.580142, 0.596532, 0.622263, 0.660294, 0.717674, 0.816887, 1.01155" \
          );
        }
        rise_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0236733, 0.0268407, 0.033334, 0.0465792, 0.0743429, 0.133446, 0.256818, 0.513094, 1.04545", \
            "0.0236726, 0.026841, 0.0333383, 0.0465803, 0.0743425, 0.133444, 0.256814, 0.513094, 1.04548", \
            "0.0236757, 0.0268419, 0.0333407, 0.0465856, 0.0743485, 0.133449, 0.256818, 0.513093, 1.04547", \
            "0.0236826, 0.0268545, 0.0333597, 0.0466161, 0.0743804, 0.133448, 0.256813, 0.513094, 1.04545", \
            "0.0241039, 0.0272411, 0.0337126, 0.0468999, 0.0745505, 0.133488, 0.256817, 0.51309, 1.04548", \
            "0.0265568, 0.0297107, 0.0361315, 0.0491528, 0.0763358, 0.134388, 0.256958, 0.513092, 1.04546", \
            "0.0303874, 0.0335375, 0.0398616, 0.0524712, 0.0788604, 0.136275, 0.25845, 0.513741, 1.04548", \
            "0.0363989, 0.0396935, 0.046033, 0.0582341, 0.0834162, 0.138797, 0.259544, 0.515101, 1.04657", \
            "0.0445461, 0.0483579, 0.0553235, 0.0676436, 0.0915334, 0.144037, 0.261692, 0.515769, 1.04794" \
          );
        }
        fall_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0212614, 0.0233556, 0.0274009, 0.034928, 0.0492557, 0.0776507, 0.135612, 0.259003, 0.521129", \
            "0.0212588, 0.0233672, 0.0274013, 0.0349277, 0.0492545, 0.0776637, 0.135611, 0.259001, 0.521102", \
            "0.0212614, 0.023358, 0.027403, 0.0349307, 0.0492583, 0.0776556, 0.135613, 0.259001, 0.521118", \
            "0.021259, 0.0233765, 0.0274209, 0.0349564, 0.0492859, 0.0776526, 0.135615, 0.258992, 0.521091", \
            "0.0213002, 0.0234211, 0.0274848, 0.0350431, 0.0493701, 0.0776347, 0.135631, 0.25899, 0.521108", \
            "0.0223442, 0.0243967, 0.0283793, 0.035805, 0.0499558, 0.0779963, 0.135801, 0.25903, 0.521087", \
            "0.0280151, 0.0303014, 0.0344597, 0.041738, 0.055188, 0.0820725, 0.138188, 0.259767, 0.521241", \
            "0.0355228, 0.0383121, 0.0433142, 0.0514926, 0.0649102, 0.0903277, 0.144345, 0.263659, 0.522621", \
            "0.0444707, 0.047816, 0.0538809, 0.0638026, 0.0790304, 0.103949, 0.154424, 0.269119, 0.525463" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__buf_4") {
    area : 11.2608;
    cell_leakage_power : 0.00296948;
    leakage_power () {
      value : 0.00247636;
      when : "!A";
    }
    leakage_power () {
      value : 0.00346261;
      when : "A";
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
      capacitance : 0.00297664;
      rise_capacitance : 0.00299915;
      fall_capacitance : 0.00295414;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.167;
      max_transition : 1.5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0270449, 0.0279554, 0.0298673, 0.0338037, 0.0419245, 0.0582564, 0.0925385, 0.161111, 0.290336", \
            "0.0269967, 0.0279071, 0.0298187, 0.0337552, 0.041877, 0.058239, 0.0924931, 0.161071, 0.290419", \
            "0.0269184, 0.0278288, 0.0297405, 0.0336763, 0.0417995, 0.0582057, 0.092397, 0.160982, 0.290561", \
            "0.0267976, 0.0277078, 0.029619, 0.0335542, 0.0416715, 0.0581272, 0.0922, 0.160791, 0.290808", \
            "0.0266397, 0.0275471, 0.0294516, 0.0333689, 0.0414431, 0.057905, 0.0917728, 0.160369, 0.291204", \
            "0.0266396, 0.0275238, 0.0293817, 0.0332135, 0.0411491, 0.0575222, 0.0860625, 0.15969, 0.292036", \
            "0.0270577, 0.0279136, 0.0297161, 0.0334477, 0.0412195, 0.0574151, 0.0895302, 0.159173, 0.294209", \
            "0.0282938, 0.029118, 0.0308605, 0.0344854, 0.0420795, 0.0580202, 0.0909703, 0.159238, 0.297693", \
            "0.0310632, 0.0318467, 0.0335162, 0.0370201, 0.0444208, 0.060072, 0.0926962, 0.160288, 0.301029" \
          );
        }
        fall_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0382027, 0.037351, 0.0355879, 0.0320108, 0.0246603, 0.00898969, -0.0209167, -0.0875403, -0.235713", \
            "0.0381069, 0.0372568, 0.0354924, 0.0319152, 0.0245721, 0.00893528, -0.0210366, -0.0876586, -0.235693", \
            "0.0379797, 0.0371282, 0.0353644, 0.0317875, 0.0244484, 0.00886302, -0.0212251, -0.0878424, -0.235631", \
            "0.0378379, 0.036987, 0.0352231, 0.0316464, 0.0243094, 0.00879095, -0.0214946, -0.0881017, -0.235464", \
            "0.0377567, 0.0369053, 0.0351407, 0.0315607, 0.0242165, 0.00876849, -0.021818, -0.0884098, -0.235077", \
            "0.0378433, 0.036987, 0.0352122, 0.031609, 0.0242222, 0.00881177, -0.027089, -0.0887668, -0.234289", \
            "0.0386403, 0.0377535, 0.0359207, 0.0322188, 0.024686, 0.0091657, -0.0238822, -0.0889652, -0.232581", \
            "0.040686, 0.0397366, 0.0377919, 0.0339168, 0.0261497, 0.010368, -0.0218807, -0.088465, -0.229659", \
            "0.0445677, 0.0435375, 0.0414403, 0.0373158, 0.0292135, 0.0130476, -0.0195398, -0.0868041, -0.226222" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.12115, 0.123361, 0.127702, 0.135768, 0.150362, 0.176672, 0.225174, 0.319996, 0.513453", \
            "0.124066, 0.126276, 0.130617, 0.138683, 0.153277, 0.179589, 0.228075, 0.322902, 0.51636", \
            "0.129551, 0.131761, 0.136102, 0.144167, 0.158759, 0.185064, 0.233506, 0.328347, 0.521812", \
            "0.139881, 0.14209, 0.14643, 0.154492, 0.169072, 0.195341, 0.243746, 0.338587, 0.532085", \
            "0.159158, 0.161363, 0.165694, 0.173731, 0.188249, 0.214399, 0.262719, 0.357563, 0.551167", \
            "0.192725, 0.194981, 0.199378, 0.207472, 0.221993, 0.248061, 0.296256, 0.391104, 0.584886", \
            "0.232424, 0.234905, 0.239729, 0.248528, 0.264021, 0.291121, 0.340088, 0.435251, 0.62904", \
            "0.268797, 0.271655, 0.277191, 0.287169, 0.304312, 0.333217, 0.383452, 0.479054, 0.67349", \
            "0.284915, 0.288237, 0.29471, 0.306423, 0.326289, 0.358437, 0.411334, 0.507873, 0.701848" \
          );
        }
        cell_fall (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.157868, 0.160066, 0.164345, 0.172101, 0.185385, 0.20692, 0.241486, 0.299026, 0.402562", \
            "0.161316, 0.163515, 0.167792, 0.175551, 0.188842, 0.210407, 0.244932, 0.302477, 0.406087", \
            "0.16808, 0.170276, 0.174551, 0.182306, 0.195594, 0.21719, 0.25164, 0.309196, 0.412928", \
            "0.181302, 0.183496, 0.187765, 0.195512, 0.208787, 0.230395, 0.264797, 0.322359, 0.4263", \
            "0.206827, 0.209018, 0.213284, 0.22102, 0.234272, 0.25586, 0.290265, 0.347834, 0.452069", \
            "0.256751, 0.258938, 0.263192, 0.270899, 0.2841, 0.30563, 0.340006, 0.397648, 0.502257", \
            "0.348207, 0.350499, 0.35494, 0.362941, 0.37647, 0.398297, 0.432975, 0.490836, 0.595847", \
            "0.485769, 0.488483, 0.493753, 0.503282, 0.51944, 0.544919, 0.583323, 0.644217, 0.750925", \
            "0.689524, 0.692715, 0.698928, 0.710217, 0.729555, 0.760388, 0.80577, 0.872971, 0.984129" \
          );
        }
        rise_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0293098, 0.0311183, 0.0347817, 0.0419536, 0.0561669, 0.085272, 0.146544, 0.276992, 0.551625", \
            "0.0293056, 0.0311191, 0.034778, 0.0419541, 0.0561661, 0.085272, 0.146542, 0.276994, 0.551628", \
            "0.0293098, 0.0311183, 0.0347817, 0.0419544, 0.0561678, 0.0852745, 0.146537, 0.27699, 0.551625", \
            "0.0293087, 0.0311177, 0.0347802, 0.0419583, 0.0561719, 0.0852872, 0.146557, 0.276993, 0.551625", \
            "0.0293159, 0.031124, 0.0347922, 0.0419778, 0.0562169, 0.0853475, 0.146599, 0.277006, 0.551627", \
            "0.0308322, 0.0326277, 0.036228, 0.0432759, 0.0572366, 0.0860039, 0.146871, 0.277081, 0.551633", \
            "0.0354072, 0.0372785, 0.0410004, 0.0481291, 0.0619502, 0.0900377, 0.149626, 0.278233, 0.551747", \
            "0.0424472, 0.0445046, 0.048517, 0.0559269, 0.0696471, 0.0967127, 0.154188, 0.280891, 0.55331", \
            "0.0518298, 0.054255, 0.0589447, 0.0673181, 0.0817613, 0.108074, 0.162561, 0.285027, 0.554982" \
          );
        }
        fall_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.01, 0.0187, 0.035, 0.0655, 0.122, 0.229, 0.429, 0.802, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00103, 0.00214, 0.00442, 0.00913, 0.0189, 0.039, 0.0806, 0.167" \
          );
          values ( \
            "0.0300928, 0.0315596, 0.0344069, 0.039565, 0.0486401, 0.0648934, 0.0955134, 0.15671, 0.286341", \
            "0.0300922, 0.0315619, 0.034407, 0.0395649, 0.0486396, 0.0648914, 0.0955139, 0.156722, 0.286333", \
            "0.0300931, 0.031558, 0.0344072, 0.0395637, 0.0486406, 0.0648909, 0.0955096, 0.156721, 0.286315", \
            "0.030094, 0.0315565, 0.0344049, 0.0395651, 0.0486459, 0.0648995, 0.0955236, 0.156705, 0.286297", \
            "0.0300955, 0.0315588, 0.0344054, 0.0395746, 0.0486702, 0.0649364, 0.0955447, 0.156717, 0.28626", \
            "0.0301158, 0.031591, 0.0344468, 0.0396373, 0.0487758, 0.0650739, 0.095574, 0.156793, 0.286244", \
            "0.0332069, 0.0346686, 0.0374757, 0.0425147, 0.0513038, 0.0669898, 0.0968212, 0.157475, 0.286484", \
            "0.0423858, 0.0441121, 0.0474359, 0.0533485, 0.0631459, 0.0789776, 0.107095, 0.164676, 0.289989", \
            "0.0543138, 0.0563494, 0.0602995, 0.0673922, 0.0792471, 0.0975357, 0.125866, 0.179893, 0.299967" \
          );
        }
      }
    }
  }
  cell ("ostrack_t272__fill_1") {
    area : 1.2512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__fill_2") {
    area : 2.5024;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__fill_4") {
    area : 5.0048;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__tap_1") {
    area : 1.2512;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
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
  }
  cell ("ostrack_t272__tiehi_1") {
    area : 3.7536;
    cell_leakage_power : 1.07726e-07;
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
    pin ("HI") {
      direction : output;
      function : "1";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
    }
  }
  cell ("ostrack_t272__tielo_1") {
    area : 3.7536;
    cell_leakage_power : 3.27863e-08;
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
    pin ("LO") {
      direction : output;
      function : "0";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
    }
  }
}
