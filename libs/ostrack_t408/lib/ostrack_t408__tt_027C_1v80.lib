/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py a455e051e9abae7f8b335dd3daa8ec8b3e2b3193442069697e3ad11331439c4a
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a2708aba45b59dc653d5688b9478269da1b2902c37aa0939410878477f85d63f
 * tool spice.py 4c3b4aef93ce1bd55ba06e02917145173a9043ab3cb4782f2b0fda80b34ddb25
 * cell ostrack_t408__buf_1 spec 518f3802ab08115c067fff86476b2f91f22b179585b1964f327a49bb3b73da5f pex 00775d41e0246b8aa24a2ac161ac22804fa4eb129f6602de94699126196b6761
 * cell ostrack_t408__buf_2 spec 3281f95b54f0939129d9582e927755f2a0e077a32c0483f0a68e0543434c81c7 pex c5f4b3ff3716b135f6431364ee38bc4b2453d7be2bc382c49db2fc58515e2a9d
 * cell ostrack_t408__buf_4 spec bcda68cfd5ff2d55230c545b849fc19a4c05eca23486300b79b18f99c8ebfe7f pex 0ee3dcf9b7f517b759b6e726ea389f861d0b12aafa8cede6c936ec66aba794bf
 * cell ostrack_t408__fill_1 spec 4a0d3c9080339f59fac72b621a33962df542530bfffc0a2158071d2ac6bff72f pex d5bf50ac8f00aff7a97b9d3bab3cb42ad685b24a0a021b42cc31e9e092d01afa
 * cell ostrack_t408__fill_2 spec 08258061516406a1974061428ea264217e860e4075c9577d222efaffa87f8fcd pex 56ded1b5c6bf4e75aa3496455767ea6d2542dad11d04d5a8c27a02126210626a
 * cell ostrack_t408__fill_4 spec fb210ac3c8c5fe4e063d1baef54f667bdf8a4f7cd516ece3bef41968ced8c086 pex 20fbbbbe306664719106512fa48c321db11cfeebcfdf521066f23f3ce1b516e2
 * cell ostrack_t408__tap_1 spec d0ba390c52aca900cae99e2c4dc4efb8d862de650971147e4f1958ecce44e536 pex 3c359b522fe5e8d703c636542534ec033866385f66cef0e5727433032c91936d
 * cell ostrack_t408__tiehi_1 spec 417f142fbc648f2528c21094543df9ea9d5e783f1a0b6d4bdedaea6fc677e67a pex 5b6307b46a4aac9aabdfae6a96562756bafc3b80d52a317810956caa008fbfce
 * cell ostrack_t408__tielo_1 spec 4a499aaa9fdaf6fc3d1ff97d06e047dd747b5922584bd3746aa29a543c1fcfbd pex bd56046e1660ef9b6aa0410401e43c8be6626c81ab8487e8347c632c593f542a
 * all e1aeda18566415e15c969c86f283fbedb5eaacef56eb5df640afa105f90af746
 * output library e99534bf60895146dc048e6a61db808fc518c550bbcdeef9eebdc80c621a0771
 * output cell ostrack_t408__buf_1 3a056ef25815c06830ab0eed9f8f920c293353e22435341a386bb1766f3180f4
 * output cell ostrack_t408__buf_2 9753d8b5f35afb8743a3fa2879b6cbbd74c59e18a6de07025514f158575dd917
 * output cell ostrack_t408__buf_4 77e14ae993530f785a7931c251c1f79a06a1d7bbe800dbde4cdf51b77b36c9a0
 * output cell ostrack_t408__fill_1 53799f99bbaa0d600e04f9fcb267fb29775106435abfb71fbe620e2e469ca3a0
 * output cell ostrack_t408__fill_2 73ef8a460d84d6ce376a0588b9d0d2bff67199f931e0453938fa0e3c8a225dcb
 * output cell ostrack_t408__fill_4 3a6c5108525e3f54bb51f9d34ec52d6d3eaf01c0eb65965e873b69c53b21d1ef
 * output cell ostrack_t408__tap_1 0e9968f43529c32f57bb55d6252064ea8873d3d20809a2e7972743825e825d20
 * output cell ostrack_t408__tiehi_1 81fa9b431898c5903d78aad9f5257d5f85ad3f493276ac9eb384b02df27caa1e
 * output cell ostrack_t408__tielo_1 6bcc76b03edbf2cb1ca38627942e08b120e80cf4b992e2738be068d3441aae84
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
 * grids (spec.yaml liberty): the kit hd tt_025C_1v80 grid, slews 0.01..1.5 ns, loads 0.0005..0.166636 pF, geometric;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 1.5 ns, max_capacitance 0.167 pF, max_fanout 10 (library defaults and every pin).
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
library ("ostrack_t408__tt_027C_1v80") {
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
  default_max_fanout : 10;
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
  cell ("ostrack_t408__buf_1") {
    area : 9.384;
    cell_leakage_power : 0.00124247;
    leakage_power () {
      value : 0.00124247;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124247;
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
      capacitance : 0.00355754;
      rise_capacitance : 0.00366159;
      fall_capacitance : 0.00345349;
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
      max_fanout : 10;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.00810153, 0.0088442, 0.0101509, 0.0124127, 0.0163156, 0.0230579, 0.034839, 0.0558348, 0.0929944, 0.15961, 0.279169", \
            "0.00800766, 0.00874963, 0.0100556, 0.012316, 0.0162209, 0.0229665, 0.0347497, 0.055746, 0.0929048, 0.15952, 0.279078", \
            "0.00787634, 0.00861627, 0.00991913, 0.0121761, 0.0160804, 0.0228296, 0.0346187, 0.0556185, 0.0927787, 0.159394, 0.278952", \
            "0.00769896, 0.00843242, 0.00972561, 0.011976, 0.0158683, 0.0226255, 0.0344287, 0.0554419, 0.0926126, 0.159233, 0.278793", \
            "0.00745996, 0.00818168, 0.00945757, 0.0116894, 0.0155731, 0.0223408, 0.0341734, 0.0552202, 0.0924126, 0.159047, 0.278616", \
            "0.00723908, 0.00794741, 0.00920412, 0.0114145, 0.0152832, 0.0220556, 0.0339149, 0.0549962, 0.0922207, 0.158876, 0.27846", \
            "0.0071186, 0.00781339, 0.00905025, 0.0112351, 0.0150831, 0.0218434, 0.0337193, 0.0548365, 0.0920976, 0.158782, 0.278382", \
            "0.00719582, 0.00787665, 0.0090931, 0.0112521, 0.0150721, 0.0218126, 0.0336891, 0.0548316, 0.092128, 0.158844, 0.278469", \
            "0.00760422, 0.00827228, 0.00946844, 0.0115992, 0.0153867, 0.0221012, 0.0339633, 0.0551182, 0.0924403, 0.159188, 0.278843", \
            "0.00856153, 0.0092158, 0.0103902, 0.0124946, 0.016249, 0.0229266, 0.0347594, 0.0559136, 0.0932461, 0.160028, 0.279721", \
            "0.0104515, 0.0110886, 0.0122447, 0.0143161, 0.0180285, 0.0246688, 0.0364716, 0.0575676, 0.0949193, 0.161741, 0.281468" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0181043, 0.0175464, 0.016523, 0.0146357, 0.0111473, 0.00476474, -0.00676494, -0.0276126, -0.0646843, -0.131268, -0.250816", \
            "0.0178956, 0.0173364, 0.0163128, 0.0144262, 0.0109394, 0.00455855, -0.00697004, -0.0278171, -0.0648889, -0.131472, -0.251021", \
            "0.0176544, 0.017095, 0.0160698, 0.0141825, 0.0106997, 0.00431547, -0.00721111, -0.0280579, -0.0651294, -0.131713, -0.251262", \
            "0.0174037, 0.0168409, 0.0158112, 0.0139197, 0.0104367, 0.00405503, -0.00746675, -0.0283095, -0.0653786, -0.131961, -0.251509", \
            "0.017179, 0.0166104, 0.0155729, 0.0136754, 0.0101917, 0.00381254, -0.00769805, -0.02853, -0.0655926, -0.132166, -0.251712", \
            "0.0169968, 0.0164204, 0.0153733, 0.0134678, 0.00998612, 0.00363506, -0.0078619, -0.0286715, -0.0657186, -0.132285, -0.251825", \
            "0.0169485, 0.0163612, 0.0152998, 0.0133813, 0.00989562, 0.00355666, -0.00791312, -0.0286953, -0.0657204, -0.13227, -0.251801", \
            "0.0171448, 0.016546, 0.0154683, 0.0135312, 0.0100312, 0.00369187, -0.0077557, -0.0285132, -0.0655156, -0.132056, -0.251571", \
            "0.0177122, 0.0171013, 0.0160061, 0.0140473, 0.0105266, 0.00417518, -0.00726704, -0.0280333, -0.0649896, -0.131506, -0.251016", \
            "0.0188726, 0.0182489, 0.0171353, 0.0151516, 0.0116037, 0.00523055, -0.00621981, -0.0269566, -0.0639178, -0.130409, -0.24991", \
            "0.0210053, 0.0203665, 0.0192313, 0.0172181, 0.0136369, 0.00723317, -0.00423727, -0.0249761, -0.0619413, -0.128401, -0.247888" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0842662, 0.0885251, 0.0958105, 0.108158, 0.128952, 0.164645, 0.226916, 0.337912, 0.534152, 0.885947, 1.51759", \
            "0.0862599, 0.090517, 0.0978005, 0.110131, 0.130932, 0.166642, 0.228922, 0.339902, 0.536154, 0.88794, 1.51955", \
            "0.0896313, 0.0938785, 0.101147, 0.113434, 0.134243, 0.169973, 0.232278, 0.343298, 0.539526, 0.891333, 1.5229", \
            "0.0953467, 0.099564, 0.106788, 0.119023, 0.139793, 0.175553, 0.237931, 0.349017, 0.5453, 0.897116, 1.52877", \
            "0.104634, 0.1088, 0.115949, 0.128103, 0.148839, 0.184652, 0.247171, 0.358413, 0.554793, 0.906694, 1.53838", \
            "0.117571, 0.121742, 0.128877, 0.140992, 0.161714, 0.197564, 0.260223, 0.371626, 0.568169, 0.920183, 1.55187", \
            "0.131203, 0.135499, 0.142828, 0.155226, 0.176379, 0.212434, 0.275171, 0.386722, 0.58346, 0.935601, 1.56744", \
            "0.14382, 0.148229, 0.15569, 0.168185, 0.189283, 0.225639, 0.289246, 0.401008, 0.597889, 0.950179, 1.5821", \
            "0.151696, 0.156322, 0.164062, 0.176841, 0.198103, 0.234382, 0.2977, 0.410369, 0.607906, 0.960326, 1.59236", \
            "0.148463, 0.153441, 0.161667, 0.174997, 0.196709, 0.233127, 0.296277, 0.40865, 0.606769, 0.960142, 1.5923", \
            "0.123071, 0.128648, 0.13766, 0.151948, 0.174596, 0.211613, 0.274865, 0.387101, 0.58506, 0.938794, 1.57198" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0941042, 0.0973381, 0.102663, 0.111179, 0.12469, 0.146339, 0.182303, 0.244999, 0.355424, 0.553366, 0.908579", \
            "0.0961284, 0.0993617, 0.104688, 0.113207, 0.126703, 0.148361, 0.184325, 0.247028, 0.357452, 0.555386, 0.910603", \
            "0.0999994, 0.103227, 0.108548, 0.117064, 0.130551, 0.152209, 0.188177, 0.250883, 0.361307, 0.559251, 0.914455", \
            "0.107211, 0.110427, 0.115734, 0.124239, 0.137726, 0.159361, 0.19535, 0.25806, 0.368495, 0.566446, 0.921651", \
            "0.119988, 0.123188, 0.128472, 0.136961, 0.150451, 0.172132, 0.208158, 0.270896, 0.381349, 0.579292, 0.934512", \
            "0.141739, 0.144923, 0.150192, 0.158678, 0.172197, 0.193958, 0.230065, 0.29287, 0.403367, 0.601286, 0.956529", \
            "0.176606, 0.179891, 0.185295, 0.193939, 0.207638, 0.229579, 0.265815, 0.328722, 0.439283, 0.637205, 0.992456", \
            "0.224444, 0.228051, 0.233928, 0.243222, 0.257736, 0.280596, 0.317539, 0.380686, 0.49131, 0.689328, 1.04442", \
            "0.289459, 0.293602, 0.300224, 0.310427, 0.325955, 0.349819, 0.387766, 0.45197, 0.563078, 0.761104, 1.11617", \
            "0.380164, 0.384996, 0.392713, 0.40437, 0.42153, 0.446925, 0.486111, 0.550901, 0.662657, 0.861538, 1.21652", \
            "0.511485, 0.517108, 0.526017, 0.539542, 0.559142, 0.586979, 0.628113, 0.694046, 0.805941, 1.00503, 1.36107" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0312633, 0.0357819, 0.0439481, 0.0587841, 0.0855304, 0.133899, 0.220674, 0.377196, 0.654531, 1.15243, 2.04709", \
            "0.0312617, 0.0357852, 0.0439493, 0.0587972, 0.0855166, 0.133911, 0.220672, 0.377177, 0.654505, 1.15244, 2.04718", \
            "0.0312691, 0.0357927, 0.0439542, 0.058774, 0.0855233, 0.13391, 0.220668, 0.377199, 0.654551, 1.15241, 2.04714", \
            "0.0312908, 0.035814, 0.0439795, 0.0587384, 0.0855355, 0.133898, 0.220675, 0.377194, 0.654533, 1.15244, 2.04714", \
            "0.0313845, 0.0359059, 0.0440608, 0.0587984, 0.0855656, 0.133925, 0.220677, 0.377202, 0.654562, 1.15244, 2.04715", \
            "0.0322647, 0.0366612, 0.0446432, 0.0591751, 0.0857872, 0.133988, 0.220673, 0.377184, 0.654535, 1.15241, 2.0471", \
            "0.033807, 0.0382671, 0.0463245, 0.0609859, 0.0871903, 0.134899, 0.220899, 0.377146, 0.654534, 1.15241, 2.04703", \
            "0.0357593, 0.0401272, 0.0479756, 0.0621952, 0.0883054, 0.13638, 0.222358, 0.378085, 0.65458, 1.15245, 2.04704", \
            "0.0387798, 0.0430128, 0.0506371, 0.0644311, 0.0898082, 0.136907, 0.223171, 0.379182, 0.655964, 1.15261, 2.0472", \
            "0.0431971, 0.04735, 0.0547486, 0.0680247, 0.0925311, 0.138443, 0.223587, 0.379611, 0.657258, 1.15422, 2.04728", \
            "0.0496058, 0.0537764, 0.0610124, 0.0737134, 0.097267, 0.141659, 0.225201, 0.380082, 0.657505, 1.15556, 2.0492" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0238343, 0.0265083, 0.031171, 0.0392286, 0.0533651, 0.0782724, 0.123204, 0.205667, 0.354058, 0.621706, 1.10218", \
            "0.0238411, 0.0265177, 0.0311693, 0.0392317, 0.0533626, 0.0782492, 0.123193, 0.205666, 0.354061, 0.621665, 1.1022", \
            "0.0238479, 0.026517, 0.0311774, 0.0392382, 0.0532878, 0.0782612, 0.123203, 0.205661, 0.354059, 0.621723, 1.1022", \
            "0.0238702, 0.0265446, 0.0312083, 0.0392589, 0.0533051, 0.0782716, 0.123194, 0.205671, 0.354054, 0.621725, 1.1022", \
            "0.0239256, 0.026607, 0.03127, 0.0393245, 0.0533482, 0.0783231, 0.123218, 0.20566, 0.354062, 0.621692, 1.10221", \
            "0.0241178, 0.0267817, 0.0314517, 0.0394848, 0.0534774, 0.0783059, 0.123237, 0.205677, 0.35406, 0.621731, 1.10221", \
            "0.025669, 0.0282656, 0.0327613, 0.0405607, 0.0542588, 0.0787989, 0.123491, 0.205754, 0.354076, 0.621736, 1.10221", \
            "0.0290929, 0.0316847, 0.0361249, 0.0438716, 0.0574449, 0.0814989, 0.125193, 0.206457, 0.354204, 0.621569, 1.10218", \
            "0.0342152, 0.0368285, 0.0411977, 0.048628, 0.0616518, 0.0850738, 0.128271, 0.208822, 0.355452, 0.621731, 1.10223", \
            "0.0405883, 0.0435095, 0.0481893, 0.0556445, 0.0681345, 0.0904452, 0.132042, 0.211208, 0.35739, 0.623279, 1.10272", \
            "0.0479107, 0.0512953, 0.0566508, 0.064801, 0.0773586, 0.0986665, 0.138109, 0.214709, 0.358834, 0.624751, 1.10433" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_2") {
    area : 13.1376;
    cell_leakage_power : 0.00176556;
    leakage_power () {
      value : 0.00160331;
      when : "!A";
    }
    leakage_power () {
      value : 0.0019278;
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
      capacitance : 0.0032706;
      rise_capacitance : 0.00334586;
      fall_capacitance : 0.00319534;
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
      max_fanout : 10;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0136406, 0.0143586, 0.0156415, 0.0179154, 0.0219112, 0.0289026, 0.0410287, 0.0623508, 0.099731, 0.166506, 0.286175", \
            "0.0135802, 0.0142981, 0.0155804, 0.0178542, 0.0218475, 0.0288387, 0.0409686, 0.0622938, 0.0996742, 0.166448, 0.286116", \
            "0.0134915, 0.014209, 0.0154907, 0.0177621, 0.0217623, 0.0287387, 0.0408692, 0.0622, 0.0995848, 0.166361, 0.286029", \
            "0.01337, 0.0140862, 0.0153651, 0.0176305, 0.0216178, 0.0285746, 0.0407, 0.0620401, 0.0994411, 0.166228, 0.285902", \
            "0.0132087, 0.0139197, 0.015188, 0.0174336, 0.0213896, 0.0283106, 0.040421, 0.0617784, 0.099214, 0.166031, 0.285725", \
            "0.0130236, 0.0137195, 0.0149628, 0.0171715, 0.0210798, 0.0279537, 0.0400409, 0.0614194, 0.0989042, 0.165781, 0.285518", \
            "0.0129222, 0.0136015, 0.0148188, 0.0169859, 0.0208406, 0.0276699, 0.0397017, 0.0610795, 0.0986054, 0.165544, 0.285334", \
            "0.0130131, 0.013676, 0.0148653, 0.0169937, 0.0207939, 0.0275574, 0.0395305, 0.0608812, 0.098441, 0.165419, 0.285267", \
            "0.0134466, 0.0140902, 0.0152517, 0.017339, 0.0210839, 0.0277799, 0.0396845, 0.0609821, 0.0985311, 0.165538, 0.285444", \
            "0.0144424, 0.0150713, 0.0162072, 0.0182548, 0.0219375, 0.0285572, 0.0403858, 0.0616025, 0.0991202, 0.166127, 0.286078", \
            "0.0164069, 0.0170187, 0.0181285, 0.0201327, 0.0237521, 0.0302788, 0.0420089, 0.0631469, 0.100554, 0.167563, 0.287544" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.02404, 0.0234623, 0.022437, 0.0205919, 0.017235, 0.01108, -0.00018774, -0.0208128, -0.0577286, -0.124197, -0.243707", \
            "0.0238915, 0.0233162, 0.0222893, 0.0204438, 0.0170873, 0.0109346, -0.00032982, -0.0209542, -0.0578701, -0.124341, -0.243849", \
            "0.0237042, 0.0231278, 0.0220996, 0.0202533, 0.0168953, 0.0107427, -0.00051982, -0.021142, -0.058057, -0.124527, -0.244037", \
            "0.023495, 0.0229193, 0.0218867, 0.0200348, 0.0166713, 0.0105142, -0.00074798, -0.0213664, -0.0582781, -0.124747, -0.244255", \
            "0.0232909, 0.0227125, 0.0216781, 0.0198143, 0.0164372, 0.0102683, -0.00099415, -0.021604, -0.0585055, -0.124966, -0.244468", \
            "0.0231249, 0.0225382, 0.0214933, 0.0196127, 0.0162135, 0.0100253, -0.00123754, -0.0218274, -0.0587028, -0.125144, -0.244631", \
            "0.0230527, 0.0224547, 0.0213893, 0.019478, 0.016039, 0.00982184, -0.00144501, -0.0220074, -0.0588397, -0.125239, -0.244697", \
            "0.0232725, 0.0226544, 0.0215539, 0.0195992, 0.0161095, 0.00983925, -0.00145376, -0.0220067, -0.0588022, -0.125157, -0.244576", \
            "0.0239072, 0.0232692, 0.0221364, 0.0201333, 0.0165818, 0.0102448, -0.00110042, -0.0216694, -0.0584478, -0.124769, -0.24415", \
            "0.0252046, 0.0245393, 0.0233683, 0.0213108, 0.017689, 0.0112733, -0.00014661, -0.0207614, -0.0575518, -0.123855, -0.243201", \
            "0.0275518, 0.0268574, 0.0256373, 0.0235176, 0.0198129, 0.0133036, 0.0017879, -0.0189015, -0.0557293, -0.122037, -0.241361" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0875423, 0.0900927, 0.0944126, 0.101576, 0.113383, 0.132788, 0.165365, 0.222077, 0.321387, 0.498479, 0.815849", \
            "0.0896297, 0.09218, 0.0964994, 0.103663, 0.115451, 0.134857, 0.16744, 0.224162, 0.323469, 0.500565, 0.817936", \
            "0.0931214, 0.0956709, 0.0999888, 0.107147, 0.118904, 0.1383, 0.170892, 0.227625, 0.326926, 0.504037, 0.821404", \
            "0.0990104, 0.101557, 0.105868, 0.113011, 0.124738, 0.144082, 0.176659, 0.233409, 0.332758, 0.509893, 0.827274", \
            "0.10877, 0.111304, 0.115589, 0.122686, 0.13434, 0.153618, 0.186153, 0.242946, 0.342362, 0.519574, 0.83701", \
            "0.123955, 0.126469, 0.130719, 0.137758, 0.149331, 0.168534, 0.20103, 0.257876, 0.357404, 0.534753, 0.852291", \
            "0.142481, 0.145114, 0.14954, 0.156812, 0.168661, 0.188109, 0.220657, 0.277513, 0.377135, 0.554607, 0.872303", \
            "0.161273, 0.16407, 0.168736, 0.176316, 0.188487, 0.20822, 0.241156, 0.298533, 0.398219, 0.575796, 0.893587", \
            "0.176745, 0.179819, 0.184887, 0.192997, 0.205771, 0.226027, 0.259192, 0.316459, 0.416699, 0.594674, 0.912551", \
            "0.182458, 0.185918, 0.191612, 0.200572, 0.214329, 0.235535, 0.269315, 0.326647, 0.426611, 0.604841, 0.923435", \
            "0.167336, 0.171323, 0.177874, 0.188081, 0.203398, 0.226185, 0.261188, 0.319014, 0.418842, 0.596898, 0.915528" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.109544, 0.111841, 0.115616, 0.121624, 0.130832, 0.144676, 0.165554, 0.198334, 0.251789, 0.344373, 0.509221", \
            "0.111825, 0.114119, 0.117907, 0.123919, 0.133127, 0.14698, 0.167867, 0.20065, 0.254109, 0.346688, 0.51154", \
            "0.115927, 0.118219, 0.121993, 0.127996, 0.137205, 0.15106, 0.171951, 0.20474, 0.258201, 0.350784, 0.515633", \
            "0.123279, 0.125557, 0.129325, 0.135319, 0.144517, 0.158364, 0.179256, 0.21205, 0.265517, 0.358099, 0.522952", \
            "0.136085, 0.13838, 0.142149, 0.148121, 0.157294, 0.171122, 0.192013, 0.22482, 0.278297, 0.370893, 0.53575", \
            "0.15799, 0.160277, 0.16403, 0.169979, 0.179113, 0.192921, 0.213823, 0.246662, 0.300176, 0.392792, 0.557665", \
            "0.195158, 0.197433, 0.201176, 0.207098, 0.216224, 0.230038, 0.250985, 0.283905, 0.337487, 0.430165, 0.595072", \
            "0.250338, 0.252866, 0.257001, 0.263467, 0.273215, 0.287672, 0.309149, 0.34245, 0.396249, 0.489009, 0.653952", \
            "0.324448, 0.327428, 0.33222, 0.339684, 0.350787, 0.36675, 0.389846, 0.424734, 0.479753, 0.572882, 0.737828", \
            "0.426045, 0.429457, 0.435042, 0.443752, 0.45674, 0.475078, 0.500577, 0.537579, 0.594158, 0.688445, 0.854083", \
            "0.570069, 0.574005, 0.580354, 0.590318, 0.605358, 0.62668, 0.655801, 0.696088, 0.755108, 0.850552, 1.01649" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0247529, 0.0271009, 0.0312572, 0.038573, 0.0517093, 0.0753829, 0.118559, 0.197412, 0.338512, 0.591454, 1.0458", \
            "0.0247585, 0.0271074, 0.0312568, 0.038576, 0.0517111, 0.0753976, 0.118559, 0.197412, 0.338465, 0.591439, 1.04582", \
            "0.0247622, 0.0271107, 0.0312541, 0.0385775, 0.0516513, 0.0754101, 0.118563, 0.197404, 0.338499, 0.591414, 1.0458", \
            "0.0247577, 0.0271168, 0.031266, 0.0385893, 0.0516629, 0.075435, 0.118565, 0.197419, 0.338407, 0.59144, 1.04583", \
            "0.0247903, 0.0271369, 0.0312965, 0.0386292, 0.0517079, 0.0754717, 0.118582, 0.197423, 0.338441, 0.591476, 1.04583", \
            "0.0251662, 0.0275058, 0.0316396, 0.0389324, 0.0519436, 0.0756286, 0.118673, 0.197436, 0.338478, 0.591488, 1.04579", \
            "0.0271049, 0.029444, 0.0335757, 0.0408323, 0.0536373, 0.0767973, 0.119306, 0.197607, 0.338461, 0.591491, 1.04584", \
            "0.0297907, 0.0321311, 0.0361896, 0.0432665, 0.055839, 0.0787381, 0.12109, 0.198853, 0.338876, 0.591519, 1.04584", \
            "0.0337891, 0.0361299, 0.0401771, 0.0471201, 0.0593134, 0.0814764, 0.122693, 0.20008, 0.340059, 0.592544, 1.04597", \
            "0.0392321, 0.0416781, 0.0458323, 0.0527658, 0.0646382, 0.0859099, 0.125724, 0.201468, 0.340778, 0.593521, 1.04724", \
            "0.0461791, 0.048913, 0.0534423, 0.0607217, 0.0725179, 0.0928777, 0.130885, 0.20443, 0.341897, 0.593956, 1.04833" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0222246, 0.0237711, 0.0263755, 0.0307089, 0.0379545, 0.0500908, 0.0708899, 0.107855, 0.17446, 0.297039, 0.520671", \
            "0.0222019, 0.0237475, 0.0263788, 0.030709, 0.0379365, 0.0501097, 0.0708942, 0.107829, 0.174457, 0.297043, 0.520676", \
            "0.0222094, 0.0237727, 0.0263788, 0.0307212, 0.0379438, 0.0500769, 0.0708827, 0.107847, 0.174464, 0.297045, 0.520673", \
            "0.022212, 0.0237637, 0.0263768, 0.0307481, 0.0379523, 0.0500723, 0.0709123, 0.10786, 0.174464, 0.297038, 0.520671", \
            "0.0222354, 0.0237435, 0.0263989, 0.0307659, 0.0379838, 0.0501315, 0.0709209, 0.107879, 0.174462, 0.297047, 0.520674", \
            "0.0222629, 0.0237889, 0.0264455, 0.0308002, 0.0380572, 0.0501782, 0.0709664, 0.107886, 0.174482, 0.297049, 0.520674", \
            "0.0226811, 0.0242243, 0.0268296, 0.031219, 0.0384442, 0.0505106, 0.0711721, 0.10803, 0.174544, 0.297067, 0.520682", \
            "0.0263905, 0.0279659, 0.0305731, 0.0348632, 0.0417894, 0.0532818, 0.0732208, 0.109218, 0.175087, 0.297252, 0.520713", \
            "0.031822, 0.033667, 0.036553, 0.041129, 0.0480993, 0.0593638, 0.0786882, 0.113854, 0.178214, 0.29863, 0.520951", \
            "0.0384109, 0.0405407, 0.0439635, 0.0492337, 0.0568724, 0.0682853, 0.0869156, 0.120424, 0.18312, 0.301921, 0.522675", \
            "0.0459327, 0.0483548, 0.0522776, 0.0584659, 0.06748, 0.0800814, 0.0985724, 0.130479, 0.190291, 0.30598, 0.525079" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_4") {
    area : 16.8912;
    cell_leakage_power : 0.00294186;
    leakage_power () {
      value : 0.00245542;
      when : "!A";
    }
    leakage_power () {
      value : 0.0034283;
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
      capacitance : 0.00319099;
      rise_capacitance : 0.00321197;
      fall_capacitance : 0.00317002;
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
      max_fanout : 10;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0275473, 0.0282213, 0.0294307, 0.031603, 0.0354924, 0.0424238, 0.0547357, 0.0766056, 0.114736, 0.182174, 0.302411", \
            "0.0275139, 0.0281874, 0.0293952, 0.0315669, 0.0354558, 0.0423871, 0.0546988, 0.0765713, 0.114704, 0.182146, 0.302381", \
            "0.0274588, 0.0281311, 0.0293415, 0.0315114, 0.0354001, 0.0423306, 0.0546401, 0.076512, 0.114646, 0.182091, 0.302328", \
            "0.0273784, 0.0280501, 0.02926, 0.0314328, 0.0353176, 0.0422467, 0.0545444, 0.0764069, 0.114539, 0.181993, 0.302237", \
            "0.0272715, 0.027942, 0.029154, 0.0313254, 0.0352074, 0.0421258, 0.0543982, 0.0762274, 0.114341, 0.181806, 0.302077", \
            "0.0271388, 0.0278109, 0.0290195, 0.0311808, 0.0350457, 0.0419284, 0.0541356, 0.0758942, 0.11397, 0.181451, 0.301785", \
            "0.0271105, 0.0277636, 0.0289508, 0.0310732, 0.0348766, 0.0416706, 0.0537585, 0.0754021, 0.113413, 0.180914, 0.301349", \
            "0.0273111, 0.0279553, 0.0291108, 0.0311864, 0.0349142, 0.0416026, 0.0535425, 0.0750364, 0.112945, 0.180469, 0.300926", \
            "0.0278947, 0.0285208, 0.0296457, 0.031675, 0.035332, 0.041906, 0.0537061, 0.0750194, 0.112777, 0.180216, 0.300686", \
            "0.0291501, 0.0297541, 0.0308509, 0.0328282, 0.0364003, 0.0428547, 0.0544913, 0.0755863, 0.113173, 0.180462, 0.300857", \
            "0.0314983, 0.0320811, 0.0331374, 0.0350559, 0.0385409, 0.0448646, 0.0563199, 0.0771772, 0.11451, 0.181613, 0.301874" \
          );
        }
        fall_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0400307, 0.0394013, 0.038287, 0.0363161, 0.0328265, 0.0266266, 0.0155376, -0.00466519, -0.0410641, -0.107076, -0.226233", \
            "0.039935, 0.0393063, 0.0381914, 0.0362197, 0.0327313, 0.0265332, 0.0154451, -0.00475579, -0.0411524, -0.107163, -0.226323", \
            "0.0398021, 0.0391732, 0.0380579, 0.036085, 0.0325966, 0.0263976, 0.0153109, -0.0048868, -0.0412811, -0.107291, -0.226451", \
            "0.0396322, 0.0390029, 0.0378844, 0.0359114, 0.0324203, 0.0262186, 0.0151281, -0.00507071, -0.0414618, -0.107469, -0.226628", \
            "0.0394321, 0.0388036, 0.0376873, 0.035713, 0.0322197, 0.0260114, 0.0149097, -0.00529732, -0.041688, -0.107688, -0.226842", \
            "0.0392488, 0.0386193, 0.0375014, 0.0355229, 0.0320244, 0.0258002, 0.0146741, -0.00555692, -0.0419492, -0.107936, -0.22707", \
            "0.0391203, 0.0384856, 0.0373627, 0.0353742, 0.0318542, 0.0255957, 0.0144197, -0.0058551, -0.0422549, -0.108208, -0.227295", \
            "0.0392555, 0.0386095, 0.0374639, 0.0354399, 0.031865, 0.0255255, 0.0142475, -0.00610843, -0.0425327, -0.108445, -0.227456", \
            "0.0401545, 0.0394815, 0.0382917, 0.0361953, 0.032516, 0.0260355, 0.0145941, -0.00592657, -0.0424573, -0.108388, -0.227347", \
            "0.0420026, 0.0412904, 0.0400334, 0.0378381, 0.0340196, 0.0273642, 0.0157183, -0.00501761, -0.0417263, -0.107752, -0.226718", \
            "0.0452391, 0.0444789, 0.0431404, 0.0408189, 0.0368206, 0.0299429, 0.018044, -0.00295925, -0.0399119, -0.106116, -0.225165" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.123545, 0.125182, 0.127975, 0.132663, 0.140321, 0.152618, 0.17224, 0.204289, 0.257643, 0.350629, 0.515655", \
            "0.125691, 0.127322, 0.13012, 0.134807, 0.142465, 0.154763, 0.174388, 0.206439, 0.259795, 0.352796, 0.517807", \
            "0.129241, 0.130878, 0.13368, 0.138364, 0.146024, 0.158321, 0.177945, 0.209996, 0.263356, 0.356355, 0.521366", \
            "0.135226, 0.136853, 0.139651, 0.144336, 0.151993, 0.164287, 0.183898, 0.215941, 0.269298, 0.362326, 0.527331", \
            "0.145149, 0.146777, 0.149574, 0.154257, 0.16191, 0.174192, 0.193772, 0.225773, 0.279106, 0.372124, 0.537177", \
            "0.161482, 0.163115, 0.16591, 0.170579, 0.178211, 0.190445, 0.20995, 0.241861, 0.295146, 0.388139, 0.553297", \
            "0.18761, 0.189241, 0.192026, 0.196685, 0.204287, 0.216461, 0.235876, 0.267689, 0.320912, 0.413913, 0.579191", \
            "0.219175, 0.220934, 0.223916, 0.228876, 0.236882, 0.249545, 0.269459, 0.301658, 0.354954, 0.447947, 0.613244", \
            "0.251371, 0.253293, 0.256574, 0.261985, 0.270642, 0.28411, 0.304859, 0.337766, 0.391636, 0.4851, 0.650348", \
            "0.278357, 0.280556, 0.284236, 0.290323, 0.299948, 0.31468, 0.336832, 0.370976, 0.42552, 0.518947, 0.684619", \
            "0.289696, 0.29218, 0.296349, 0.303257, 0.314213, 0.330809, 0.355123, 0.391337, 0.447251, 0.541004, 0.706417" \
          );
        }
        cell_fall (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.160455, 0.162075, 0.164873, 0.16945, 0.176736, 0.187894, 0.204316, 0.228352, 0.263563, 0.317932, 0.406889", \
            "0.162996, 0.16463, 0.167409, 0.171983, 0.179294, 0.190439, 0.206871, 0.230917, 0.266132, 0.320503, 0.409461", \
            "0.167346, 0.168981, 0.171758, 0.176331, 0.183627, 0.19479, 0.211221, 0.23527, 0.270488, 0.324863, 0.413822", \
            "0.174836, 0.176469, 0.179235, 0.183818, 0.191109, 0.202269, 0.218695, 0.24274, 0.277966, 0.332344, 0.421305", \
            "0.187673, 0.189294, 0.192067, 0.196634, 0.203927, 0.215061, 0.231485, 0.255524, 0.290748, 0.345131, 0.434097", \
            "0.209346, 0.210996, 0.213767, 0.218334, 0.225601, 0.236715, 0.253113, 0.277133, 0.312359, 0.366753, 0.45573", \
            "0.246582, 0.248202, 0.250967, 0.255536, 0.2628, 0.273888, 0.290243, 0.314238, 0.349468, 0.403892, 0.492899", \
            "0.308637, 0.31025, 0.313025, 0.317552, 0.324794, 0.335848, 0.352182, 0.376179, 0.411462, 0.46596, 0.555036", \
            "0.400158, 0.401967, 0.405088, 0.410143, 0.418146, 0.430236, 0.447717, 0.472802, 0.508855, 0.56384, 0.653154", \
            "0.523887, 0.525975, 0.529544, 0.535329, 0.5446, 0.558598, 0.578716, 0.606865, 0.645946, 0.7035, 0.794457", \
            "0.694008, 0.696445, 0.700406, 0.707072, 0.71769, 0.733854, 0.75727, 0.789897, 0.833667, 0.895246, 0.98903" \
          );
        }
        rise_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0302853, 0.0315856, 0.0339319, 0.0379539, 0.0449196, 0.0569956, 0.0782833, 0.117127, 0.187799, 0.317515, 0.55186", \
            "0.030293, 0.0316212, 0.0339146, 0.037953, 0.0449128, 0.0569951, 0.0783221, 0.117113, 0.187805, 0.317508, 0.551859", \
            "0.0303209, 0.0316248, 0.0339307, 0.0379618, 0.0449237, 0.0570082, 0.0783234, 0.117124, 0.187808, 0.317499, 0.551853", \
            "0.0302845, 0.0316137, 0.0339076, 0.0379675, 0.044911, 0.0569992, 0.0782955, 0.117138, 0.187814, 0.317517, 0.551819", \
            "0.0302961, 0.0316135, 0.0339325, 0.0379482, 0.0449278, 0.0570001, 0.07833, 0.117146, 0.187824, 0.317525, 0.551871", \
            "0.030301, 0.031623, 0.033922, 0.0379717, 0.0449375, 0.0570475, 0.0783739, 0.11719, 0.187853, 0.317435, 0.551844", \
            "0.0309659, 0.0322746, 0.0345811, 0.0386065, 0.0455191, 0.0575409, 0.0787717, 0.117441, 0.187969, 0.317536, 0.551886", \
            "0.0343159, 0.0356095, 0.0379778, 0.041988, 0.0488381, 0.0606628, 0.0814825, 0.119343, 0.188924, 0.317542, 0.551846", \
            "0.0389566, 0.040358, 0.0427706, 0.0468721, 0.0537928, 0.0654422, 0.0857192, 0.122848, 0.191596, 0.319126, 0.552517", \
            "0.045353, 0.0467982, 0.0494627, 0.0537643, 0.0609263, 0.0726615, 0.0923929, 0.128163, 0.195019, 0.321174, 0.553964", \
            "0.0532593, 0.0548535, 0.0578621, 0.0627396, 0.0705592, 0.0827298, 0.102285, 0.136655, 0.20085, 0.324204, 0.555136" \
          );
        }
        fall_transition (ostrack_del_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0309305, 0.0319796, 0.0338036, 0.0368581, 0.0417305, 0.0493586, 0.0614607, 0.0815086, 0.115421, 0.175718, 0.286227", \
            "0.0309231, 0.031989, 0.033821, 0.0368363, 0.0416988, 0.0493762, 0.061465, 0.0814958, 0.115403, 0.175716, 0.286223", \
            "0.0309267, 0.0319978, 0.0338224, 0.0368346, 0.0417247, 0.0493683, 0.0614414, 0.0814827, 0.115408, 0.17572, 0.286223", \
            "0.0309394, 0.0320081, 0.0338271, 0.0368677, 0.0417243, 0.0493515, 0.0614735, 0.0814891, 0.115406, 0.175725, 0.286224", \
            "0.0309147, 0.0319912, 0.0338221, 0.0368659, 0.0417376, 0.0493794, 0.061479, 0.0815006, 0.1154, 0.175715, 0.286216", \
            "0.0309472, 0.0320013, 0.0338448, 0.036855, 0.0417487, 0.0493963, 0.0615356, 0.0815668, 0.115471, 0.175745, 0.286232", \
            "0.0309594, 0.0320197, 0.0338255, 0.036889, 0.0417899, 0.0494593, 0.0616257, 0.0816365, 0.115543, 0.175793, 0.286249", \
            "0.0314876, 0.0325192, 0.0343691, 0.0374063, 0.0423213, 0.0500182, 0.0621261, 0.0820731, 0.115843, 0.175955, 0.286323", \
            "0.0373391, 0.0384608, 0.0403201, 0.043524, 0.0484559, 0.0560317, 0.0675803, 0.0864446, 0.11886, 0.177684, 0.28711", \
            "0.0455101, 0.046787, 0.0489349, 0.0525677, 0.0582351, 0.0667323, 0.0789204, 0.097531, 0.128682, 0.18527, 0.291692", \
            "0.0553638, 0.056813, 0.0594173, 0.0635768, 0.070171, 0.0799428, 0.0939319, 0.113529, 0.14369, 0.197574, 0.30033" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__fill_1") {
    area : 1.8768;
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
  cell ("ostrack_t408__fill_2") {
    area : 3.7536;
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
  cell ("ostrack_t408__fill_4") {
    area : 7.5072;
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
  cell ("ostrack_t408__tap_1") {
    area : 1.8768;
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
  cell ("ostrack_t408__tiehi_1") {
    area : 5.6304;
    cell_leakage_power : 0;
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
  cell ("ostrack_t408__tielo_1") {
    area : 5.6304;
    cell_leakage_power : 0;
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
