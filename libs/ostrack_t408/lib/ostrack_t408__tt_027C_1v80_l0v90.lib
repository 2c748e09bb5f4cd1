/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v90 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec 43bf20bea13ed0cfe39e5ffc10295f83e8326e42b3e599c07c9806c30935ed0d
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__lsdcvs_1 spec c93b487aff8a6ccfa01e3c54989893f27ce7edc1e9fdec344b6be22b242ead00 pex f660f23b648b39531b1bcf5eb31d26a7111949f402394f5e3450b21e1e697679
 * all e68330c00fb0c7ab339991de3b395b2b98b05e88342f1e2c489885da9a0ac8ba
 * output library 3ece2ad6d2ce685d2ea4c0fc82939645dbd090c0af1490d5788e3e3d2b76d001
 * output cell ostrack_t408__lsdcvs_1 8176990b2452afbf6c7b0351f0c08b3318f32ac1378d11acebbd829d21617311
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
      capacitance : 0.0166556;
      rise_capacitance : 0.0178733;
      fall_capacitance : 0.0154379;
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
            "0.0875024, 0.0879882, 0.0887643, 0.0899728, 0.0918789, 0.0948933, 0.0996157, 0.107148, 0.118885, 0.137553, 0.167364", \
            "0.0876214, 0.0881061, 0.0888827, 0.0900922, 0.0919968, 0.0950118, 0.099733, 0.107263, 0.118998, 0.137663, 0.167473", \
            "0.0875924, 0.0880787, 0.0888539, 0.0900625, 0.0919684, 0.0949846, 0.0997086, 0.107242, 0.118977, 0.13764, 0.167452", \
            "0.0867041, 0.0871914, 0.0879672, 0.0891783, 0.0910881, 0.094112, 0.0988465, 0.106398, 0.118155, 0.136838, 0.166661", \
            "0.0843632, 0.0848498, 0.0856272, 0.0868393, 0.0887499, 0.0917786, 0.0965312, 0.104113, 0.115911, 0.134638, 0.164495", \
            "0.0815033, 0.081985, 0.0827535, 0.0839552, 0.0858602, 0.0888866, 0.0936466, 0.101246, 0.113074, 0.131841, 0.161743", \
            "0.0794512, 0.0799187, 0.0806728, 0.0818572, 0.0837369, 0.0867473, 0.0914886, 0.099076, 0.110893, 0.129668, 0.15958", \
            "0.0796036, 0.0800596, 0.0807926, 0.0819436, 0.0837852, 0.0867427, 0.0914344, 0.09898, 0.110769, 0.129514, 0.159415", \
            "0.0847427, 0.0851615, 0.0858501, 0.0869456, 0.0887202, 0.0915946, 0.096185, 0.103613, 0.115281, 0.133909, 0.163705", \
            "0.101722, 0.102056, 0.102629, 0.103579, 0.105185, 0.10787, 0.11226, 0.119465, 0.130889, 0.149239, 0.178749", \
            "0.146946, 0.147151, 0.147531, 0.148213, 0.149455, 0.151693, 0.155591, 0.162289, 0.17321, 0.191031, 0.219964" \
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
            "0.116431, 0.115766, 0.11473, 0.11315, 0.110734, 0.107039, 0.101463, 0.0929033, 0.0800339, 0.0601723, 0.0291491", \
            "0.11611, 0.115442, 0.114407, 0.112826, 0.11041, 0.106716, 0.101139, 0.0925787, 0.079711, 0.0598503, 0.028833", \
            "0.115569, 0.114903, 0.113869, 0.112289, 0.109871, 0.106179, 0.100604, 0.0920447, 0.0791763, 0.0593223, 0.028298", \
            "0.114791, 0.114122, 0.113088, 0.111508, 0.109089, 0.105396, 0.0998203, 0.0912601, 0.0783937, 0.0585303, 0.0275072", \
            "0.113899, 0.113237, 0.112194, 0.110617, 0.108201, 0.104502, 0.0989267, 0.090367, 0.0775006, 0.0576378, 0.0266188", \
            "0.113058, 0.112393, 0.111356, 0.109775, 0.107358, 0.103664, 0.0980878, 0.089525, 0.0766588, 0.0567949, 0.0257711", \
            "0.112383, 0.111715, 0.110676, 0.109104, 0.106682, 0.102986, 0.097409, 0.0888483, 0.0759811, 0.0561183, 0.0251007", \
            "0.111802, 0.111135, 0.110096, 0.108523, 0.106099, 0.102403, 0.096826, 0.0882653, 0.0753979, 0.0555354, 0.0245138", \
            "0.112518, 0.111866, 0.11082, 0.109237, 0.106818, 0.103122, 0.0975458, 0.0889851, 0.0761166, 0.056253, 0.0252352", \
            "0.116088, 0.115413, 0.114367, 0.11279, 0.110367, 0.106663, 0.101086, 0.0925262, 0.0796596, 0.0598003, 0.0287834", \
            "0.125779, 0.125099, 0.124039, 0.122451, 0.120019, 0.116315, 0.110734, 0.10217, 0.089299, 0.0694323, 0.0384157" \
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
            "0.108572, 0.112458, 0.118314, 0.126829, 0.139444, 0.158391, 0.187111, 0.232208, 0.301996, 0.412663, 0.588899", \
            "0.112903, 0.11679, 0.122648, 0.131167, 0.143786, 0.162738, 0.191465, 0.236558, 0.306376, 0.417046, 0.593245", \
            "0.124192, 0.128077, 0.133934, 0.142456, 0.155075, 0.174041, 0.202785, 0.247907, 0.317721, 0.42833, 0.604479", \
            "0.152954, 0.156842, 0.162696, 0.171211, 0.183823, 0.202776, 0.231512, 0.27663, 0.34646, 0.457127, 0.633338", \
            "0.225703, 0.229569, 0.235394, 0.243868, 0.25643, 0.275329, 0.304029, 0.349145, 0.419006, 0.529707, 0.705888", \
            "0.404476, 0.408695, 0.414909, 0.423743, 0.436588, 0.455648, 0.484408, 0.529547, 0.599434, 0.710163, 0.886337", \
            "0.781222, 0.787588, 0.796727, 0.809262, 0.826291, 0.849292, 0.880744, 0.927066, 0.997201, 1.1079, 1.28414", \
            "1.53633, 1.54642, 1.56091, 1.58085, 1.60779, 1.64335, 1.6887, 1.7471, 1.82342, 1.93577, 2.11258", \
            "3.07838, 3.09402, 3.11675, 3.14842, 3.19208, 3.25054, 3.32554, 3.42075, 3.53686, 3.68147, 3.87151", \
            "6.31314, 6.33597, 6.36992, 6.41736, 6.48446, 6.57645, 6.69771, 6.85536, 7.05008, 7.2903, 7.58498", \
            "13.6551, 13.6869, 13.7342, 13.8016, 13.8985, 14.033, 14.2143, 14.4565, 14.7653, 15.1569, 15.6439" \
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
            "10.8226, 10.8496, 10.89, 10.9471, 11.0271, 11.1358, 11.279, 11.4664, 11.7008, 11.9956, 12.3639", \
            "10.8014, 10.8286, 10.869, 10.9264, 11.0062, 11.115, 11.2581, 11.4455, 11.6801, 11.9748, 12.3427", \
            "10.7714, 10.7989, 10.8391, 10.8964, 10.9762, 11.085, 11.2283, 11.4157, 11.6501, 11.9449, 12.3131", \
            "10.7405, 10.7678, 10.8081, 10.8651, 10.9452, 11.0538, 11.1971, 11.3845, 11.6192, 11.9141, 12.282", \
            "10.7454, 10.7728, 10.8129, 10.8701, 10.9499, 11.0587, 11.2018, 11.3892, 11.6239, 11.9185, 12.2865", \
            "10.8652, 10.8922, 10.9327, 10.9898, 11.0696, 11.1784, 11.3216, 11.509, 11.7433, 12.0383, 12.4062", \
            "11.2845, 11.312, 11.3521, 11.4093, 11.4888, 11.5978, 11.7411, 11.9284, 12.1626, 12.4577, 12.8253", \
            "12.4383, 12.4654, 12.5059, 12.5629, 12.6428, 12.7514, 12.8948, 13.0822, 13.3164, 13.6115, 13.9796", \
            "15.391, 15.4183, 15.4586, 15.5156, 15.5956, 15.7043, 15.8476, 16.0348, 16.2691, 16.5639, 16.9321", \
            "21.5731, 21.6005, 21.6405, 21.6975, 21.7775, 21.8862, 22.0295, 22.2167, 22.451, 22.7458, 23.1141", \
            "33.6811, 33.7082, 33.7488, 33.806, 33.8859, 33.9948, 34.1383, 34.3261, 34.5612, 34.8568, 35.2259" \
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
            "0.0366839, 0.040327, 0.0461147, 0.0551566, 0.0697216, 0.0934516, 0.132109, 0.195284, 0.295675, 0.455698, 0.710999", \
            "0.0367099, 0.0403138, 0.0460655, 0.055156, 0.0697235, 0.0934212, 0.132109, 0.195376, 0.295684, 0.455537, 0.71116", \
            "0.0367643, 0.0403209, 0.0460888, 0.055173, 0.0696825, 0.0935195, 0.132122, 0.195402, 0.295589, 0.455479, 0.711476", \
            "0.0367325, 0.0403574, 0.0461328, 0.055174, 0.06974, 0.0934386, 0.132087, 0.195363, 0.295656, 0.455583, 0.710823", \
            "0.0367493, 0.0403788, 0.046143, 0.0552009, 0.069768, 0.0934322, 0.132067, 0.195303, 0.29556, 0.455386, 0.710926", \
            "0.0413858, 0.0447103, 0.0499292, 0.0582689, 0.0719727, 0.094858, 0.13273, 0.195544, 0.295343, 0.455302, 0.710867", \
            "0.0620038, 0.0659773, 0.0716517, 0.0801328, 0.0925034, 0.111971, 0.144658, 0.202178, 0.298035, 0.455868, 0.710428", \
            "0.100128, 0.106286, 0.115308, 0.127371, 0.14312, 0.165143, 0.195755, 0.243161, 0.32423, 0.467777, 0.714898", \
            "0.167515, 0.177101, 0.191798, 0.212715, 0.240123, 0.275671, 0.319363, 0.377032, 0.45253, 0.567429, 0.774419", \
            "0.288712, 0.30307, 0.3261, 0.357967, 0.403313, 0.463611, 0.541485, 0.637247, 0.752682, 0.897163, 1.08654", \
            "0.523685, 0.542187, 0.572145, 0.616233, 0.679923, 0.7701, 0.892506, 1.05339, 1.25212, 1.49098, 1.78024" \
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
            "0.515326, 0.529579, 0.555917, 0.589217, 0.639502, 0.704929, 0.790838, 0.902305, 1.03415, 1.20152, 1.41011", \
            "0.513705, 0.529683, 0.554352, 0.589249, 0.638428, 0.705646, 0.790642, 0.902235, 1.03582, 1.20061, 1.40946", \
            "0.513081, 0.530192, 0.554463, 0.589371, 0.637861, 0.705906, 0.790411, 0.902295, 1.03636, 1.20217, 1.40882", \
            "0.512809, 0.528805, 0.554527, 0.589617, 0.639324, 0.704747, 0.792233, 0.900195, 1.03528, 1.20208, 1.4086", \
            "0.513666, 0.531625, 0.554048, 0.588527, 0.638363, 0.706091, 0.790818, 0.902338, 1.03577, 1.20034, 1.40965", \
            "0.512851, 0.530365, 0.555985, 0.590259, 0.639469, 0.704994, 0.791875, 0.901181, 1.03567, 1.20168, 1.40806", \
            "0.513239, 0.529574, 0.555218, 0.590618, 0.638986, 0.705162, 0.790916, 0.901185, 1.03644, 1.20185, 1.41069", \
            "0.515087, 0.530457, 0.554811, 0.589376, 0.639391, 0.70447, 0.792371, 0.900816, 1.03444, 1.20218, 1.40987", \
            "0.515112, 0.529539, 0.55591, 0.58947, 0.639586, 0.705313, 0.790601, 0.901004, 1.03596, 1.20182, 1.40927", \
            "0.513592, 0.52969, 0.553493, 0.589271, 0.639188, 0.705263, 0.790706, 0.900653, 1.03625, 1.20214, 1.41075", \
            "0.515637, 0.532251, 0.557281, 0.591855, 0.641684, 0.708208, 0.793102, 0.905127, 1.03965, 1.20548, 1.4141" \
          );
        }
      }
    }
  }
}
