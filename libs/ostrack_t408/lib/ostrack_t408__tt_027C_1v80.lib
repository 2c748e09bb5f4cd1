/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80 format 2 n_index 11
 * tool char.py b406f57f21ad218cc390c2566c29d6bfd094cd408da726c3ea4d2785828d4ee5
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spec a2708aba45b59dc653d5688b9478269da1b2902c37aa0939410878477f85d63f
 * tool spice.py f53d8938f8c02338a280079aaccaafb999fe5f96d7c2d4f0f0111bf505cd17a0
 * cell ostrack_t408__buf_1 spec 518f3802ab08115c067fff86476b2f91f22b179585b1964f327a49bb3b73da5f pex 00775d41e0246b8aa24a2ac161ac22804fa4eb129f6602de94699126196b6761
 * cell ostrack_t408__buf_2 spec 3281f95b54f0939129d9582e927755f2a0e077a32c0483f0a68e0543434c81c7 pex c5f4b3ff3716b135f6431364ee38bc4b2453d7be2bc382c49db2fc58515e2a9d
 * cell ostrack_t408__buf_4 spec bcda68cfd5ff2d55230c545b849fc19a4c05eca23486300b79b18f99c8ebfe7f pex 0ee3dcf9b7f517b759b6e726ea389f861d0b12aafa8cede6c936ec66aba794bf
 * cell ostrack_t408__fill_1 spec 4a0d3c9080339f59fac72b621a33962df542530bfffc0a2158071d2ac6bff72f pex d5bf50ac8f00aff7a97b9d3bab3cb42ad685b24a0a021b42cc31e9e092d01afa
 * cell ostrack_t408__fill_2 spec 08258061516406a1974061428ea264217e860e4075c9577d222efaffa87f8fcd pex 56ded1b5c6bf4e75aa3496455767ea6d2542dad11d04d5a8c27a02126210626a
 * cell ostrack_t408__fill_4 spec fb210ac3c8c5fe4e063d1baef54f667bdf8a4f7cd516ece3bef41968ced8c086 pex 20fbbbbe306664719106512fa48c321db11cfeebcfdf521066f23f3ce1b516e2
 * cell ostrack_t408__tap_1 spec d0ba390c52aca900cae99e2c4dc4efb8d862de650971147e4f1958ecce44e536 pex 3c359b522fe5e8d703c636542534ec033866385f66cef0e5727433032c91936d
 * cell ostrack_t408__tiehi_1 spec 417f142fbc648f2528c21094543df9ea9d5e783f1a0b6d4bdedaea6fc677e67a pex 5b6307b46a4aac9aabdfae6a96562756bafc3b80d52a317810956caa008fbfce
 * cell ostrack_t408__tielo_1 spec 4a499aaa9fdaf6fc3d1ff97d06e047dd747b5922584bd3746aa29a543c1fcfbd pex bd56046e1660ef9b6aa0410401e43c8be6626c81ab8487e8347c632c593f542a
 * all 7fd52ce856c70ffcc58c87606a047905a6e28b9367ff54d80339ed4115c1d21d
 * output library 9e0b56a21e2331b2b8c4a3fea0e538712a9ea700beabd8944a7703f1f21e6b26
 * output cell ostrack_t408__buf_1 67b46bdaa56b0bc1fd9167c940d796822af6b290a47871b26873471daa3362e3
 * output cell ostrack_t408__buf_2 25bc57202546fc1dd4e464770c8f0376b851dd9252e949c1627576630ed83c62
 * output cell ostrack_t408__buf_4 00facc2630f60f403c00b9f2bb78a89d8dad8d9820b6bdc2c346e969958a7537
 * output cell ostrack_t408__fill_1 f110089553b1af0039be7517a03323b8206877267a6b19b0ef5cef8aa50220ae
 * output cell ostrack_t408__fill_2 c4bec6a8e12a4e9b86ba55fa430d38167a66332a16d23d844ec4af686b23e76a
 * output cell ostrack_t408__fill_4 210ca352df9c2c0d8d3a41509f5e526d62ae3f9bbf4bab88cc4c09b00367469c
 * output cell ostrack_t408__tap_1 03166492e989502e9a55fe7bae0e6887d8ffafa72ae4bd9cabdcd3a3855f5a94
 * output cell ostrack_t408__tiehi_1 938a5b9024635d6735703206c5d44cf7adbba34d069487e01d4d3334bf42d597
 * output cell ostrack_t408__tielo_1 2b4f75508e57577540eccb4a80c288b7fe654bba28bee825650e860fc745c4d4
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
 * grids (spec.yaml liberty): the kit hd tt_025C_1v80 grid, slews 0.01..1.5 ns, loads 0.0005..0.166636 pF, geometric;
 *   3 significant digits; the tops are this corner's liberty.limits.
 * limits: max_transition 1.5 ns (library default and every pin), max_capacitance 0.167 pF, max_fanout 10 (library defaults);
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
      capacitance : 0.00355692;
      rise_capacitance : 0.00366088;
      fall_capacitance : 0.00345297;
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
      max_capacitance : 0.121;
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
            "0.00810475, 0.00884739, 0.0101539, 0.0124158, 0.0163159, 0.0230575, 0.0348401, 0.0558299, 0.0929927, 0.159611, 0.279141", \
            "0.00800918, 0.00875149, 0.0100576, 0.0123201, 0.0162223, 0.0229671, 0.0347518, 0.0557417, 0.0929036, 0.159521, 0.27905", \
            "0.00787671, 0.00861665, 0.00991929, 0.0121787, 0.0160808, 0.0228299, 0.0346207, 0.0556141, 0.0927774, 0.159395, 0.278923", \
            "0.00769832, 0.00843175, 0.00972457, 0.0119754, 0.0158689, 0.0226246, 0.03443, 0.0554371, 0.0926092, 0.159231, 0.278762", \
            "0.00745957, 0.00818114, 0.00945689, 0.0116892, 0.0155736, 0.0223407, 0.0341754, 0.0552138, 0.0924088, 0.159046, 0.278585", \
            "0.00723882, 0.00794695, 0.00920377, 0.0114143, 0.0152828, 0.0220535, 0.0339157, 0.0549914, 0.0922178, 0.158876, 0.278427", \
            "0.00711785, 0.00781236, 0.00904896, 0.011234, 0.0150828, 0.0218425, 0.0337206, 0.0548305, 0.0920928, 0.15878, 0.278348", \
            "0.00719411, 0.00787431, 0.00909046, 0.0112496, 0.0150711, 0.0218107, 0.0336891, 0.054825, 0.0921225, 0.158842, 0.278432", \
            "0.00760087, 0.00826791, 0.00946398, 0.0115953, 0.0153831, 0.0220997, 0.033962, 0.055119, 0.0924331, 0.159188, 0.278801", \
            "0.00855868, 0.00921298, 0.0103891, 0.0124913, 0.0162432, 0.0229215, 0.0347579, 0.0559145, 0.093242, 0.16003, 0.27967", \
            "0.0104519, 0.011093, 0.0122476, 0.0143198, 0.0180319, 0.0246657, 0.0364668, 0.0575688, 0.0949198, 0.161744, 0.281413" \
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
            "0.0181049, 0.0175475, 0.0165239, 0.0146366, 0.0111504, 0.00476872, -0.00676139, -0.0276115, -0.064683, -0.131252, -0.2508", \
            "0.0178963, 0.0173386, 0.0163151, 0.0144287, 0.0109441, 0.00456421, -0.00696483, -0.0278146, -0.0648863, -0.131455, -0.251004", \
            "0.0176536, 0.0170944, 0.0160693, 0.014182, 0.0106993, 0.00432125, -0.00720577, -0.0280545, -0.065126, -0.131695, -0.251244", \
            "0.0174035, 0.0168409, 0.0158114, 0.0139203, 0.0104374, 0.00406266, -0.00745939, -0.0283046, -0.0653739, -0.131942, -0.25149", \
            "0.0171784, 0.01661, 0.0155729, 0.0136752, 0.0101917, 0.00382407, -0.00768597, -0.0285204, -0.0655827, -0.132147, -0.251692", \
            "0.0169962, 0.0164199, 0.015373, 0.0134677, 0.00998613, 0.00363515, -0.00785326, -0.0286658, -0.0657123, -0.132266, -0.251806", \
            "0.0169476, 0.0163604, 0.0152995, 0.013381, 0.00989552, 0.00355625, -0.00790703, -0.0286921, -0.065717, -0.132256, -0.251787", \
            "0.0171447, 0.0165453, 0.0154677, 0.0135304, 0.010031, 0.00369162, -0.00775627, -0.0285162, -0.0655183, -0.132059, -0.25156", \
            "0.0177122, 0.0171013, 0.0160062, 0.0140471, 0.0105263, 0.00417491, -0.00726773, -0.0280342, -0.0649933, -0.13151, -0.251004", \
            "0.0188739, 0.0182497, 0.0171361, 0.0151517, 0.0116031, 0.0052301, -0.00622004, -0.026958, -0.063921, -0.130413, -0.2499", \
            "0.0210059, 0.0203678, 0.0192321, 0.0172188, 0.0136364, 0.00723152, -0.00423841, -0.0249771, -0.0619436, -0.128403, -0.247879" \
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
            "0.0842807, 0.0885403, 0.095826, 0.108135, 0.128939, 0.164647, 0.226919, 0.337888, 0.534156, 0.885952, 1.51753", \
            "0.0862684, 0.0905262, 0.0978106, 0.110121, 0.130937, 0.166659, 0.228941, 0.33991, 0.536173, 0.887963, 1.51957", \
            "0.0896312, 0.0938778, 0.101148, 0.113443, 0.134257, 0.169998, 0.232308, 0.343301, 0.539561, 0.891361, 1.52297", \
            "0.0953445, 0.0995621, 0.106786, 0.119022, 0.139816, 0.175587, 0.237964, 0.349027, 0.54533, 0.897146, 1.52878", \
            "0.104631, 0.108797, 0.115947, 0.128101, 0.14885, 0.184678, 0.247202, 0.35841, 0.554836, 0.906727, 1.53838", \
            "0.117567, 0.121738, 0.128873, 0.14099, 0.161698, 0.197562, 0.260225, 0.371632, 0.568218, 0.920215, 1.55196", \
            "0.131199, 0.135494, 0.142822, 0.155222, 0.176374, 0.212421, 0.27517, 0.386732, 0.583503, 0.935641, 1.56744", \
            "0.143814, 0.14822, 0.155679, 0.168172, 0.189273, 0.225631, 0.289242, 0.401024, 0.597952, 0.95024, 1.58215", \
            "0.15168, 0.1563, 0.164037, 0.176814, 0.198079, 0.234364, 0.297686, 0.410362, 0.607966, 0.960391, 1.59242", \
            "0.14845, 0.153425, 0.161637, 0.174951, 0.19666, 0.233086, 0.296248, 0.408636, 0.60684, 0.960223, 1.59234", \
            "0.123094, 0.128643, 0.13764, 0.151896, 0.174517, 0.211537, 0.274812, 0.387069, 0.585037, 0.938906, 1.57212" \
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
            "0.0941227, 0.0973565, 0.102682, 0.111198, 0.124682, 0.146332, 0.18231, 0.245021, 0.355446, 0.553372, 0.90858", \
            "0.0961403, 0.099374, 0.1047, 0.11322, 0.126709, 0.148365, 0.184348, 0.247061, 0.357485, 0.555412, 0.91062", \
            "0.100001, 0.103229, 0.108549, 0.117066, 0.130552, 0.152221, 0.18821, 0.250926, 0.361352, 0.559278, 0.914486", \
            "0.107212, 0.110429, 0.115734, 0.124239, 0.137726, 0.159398, 0.195401, 0.258126, 0.368556, 0.566486, 0.921694", \
            "0.119987, 0.123187, 0.128472, 0.136961, 0.150451, 0.172143, 0.208181, 0.270935, 0.381387, 0.579322, 0.934545", \
            "0.14174, 0.144923, 0.150192, 0.158678, 0.172196, 0.193958, 0.23006, 0.29288, 0.403372, 0.601333, 0.956574", \
            "0.176604, 0.17989, 0.185292, 0.193935, 0.207633, 0.229576, 0.265825, 0.328744, 0.439296, 0.637295, 0.992558", \
            "0.22445, 0.228059, 0.233929, 0.24322, 0.25773, 0.280592, 0.317535, 0.380666, 0.491281, 0.689291, 1.04459", \
            "0.289476, 0.293618, 0.300232, 0.310433, 0.32595, 0.349809, 0.387762, 0.451966, 0.563036, 0.761052, 1.11635", \
            "0.380201, 0.385026, 0.39273, 0.404396, 0.421529, 0.446909, 0.48609, 0.550889, 0.662603, 0.861469, 1.21674", \
            "0.511552, 0.517128, 0.526068, 0.539605, 0.559178, 0.586973, 0.628076, 0.694005, 0.805909, 1.00494, 1.36134" \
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
            "0.0312624, 0.0357864, 0.0439471, 0.0587273, 0.0855086, 0.133895, 0.220676, 0.377069, 0.654547, 1.15243, 2.04705", \
            "0.0312662, 0.0357831, 0.0439494, 0.0587323, 0.0855126, 0.133894, 0.220675, 0.377086, 0.654543, 1.15243, 2.04702", \
            "0.031272, 0.035795, 0.0439532, 0.0587379, 0.0855125, 0.133912, 0.220674, 0.377076, 0.654553, 1.15242, 2.04682", \
            "0.0312891, 0.0358122, 0.0439803, 0.0587397, 0.0855219, 0.133899, 0.220675, 0.377022, 0.654554, 1.15244, 2.04678", \
            "0.0313892, 0.0359083, 0.044063, 0.0588019, 0.0855578, 0.133909, 0.220674, 0.377063, 0.654552, 1.15244, 2.04701", \
            "0.0322585, 0.0366608, 0.0446443, 0.059176, 0.0857368, 0.133979, 0.22069, 0.377034, 0.654559, 1.15244, 2.04676", \
            "0.0337932, 0.0382595, 0.0463183, 0.0609858, 0.0871964, 0.134864, 0.220896, 0.377069, 0.654508, 1.15244, 2.04703", \
            "0.0357162, 0.0401011, 0.0479498, 0.062189, 0.0883081, 0.136359, 0.222378, 0.377906, 0.654583, 1.15243, 2.04702", \
            "0.0386388, 0.0429281, 0.0505659, 0.0643712, 0.0897968, 0.136909, 0.223178, 0.379196, 0.655965, 1.15261, 2.04692", \
            "0.0430024, 0.0471818, 0.0545765, 0.0678783, 0.0924325, 0.138417, 0.223599, 0.379628, 0.657245, 1.15421, 2.0473", \
            "0.049398, 0.0535472, 0.0607462, 0.0735155, 0.0970124, 0.141511, 0.225206, 0.380097, 0.657507, 1.15553, 2.04892" \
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
            "0.0238223, 0.0265085, 0.0311686, 0.0392292, 0.0532889, 0.0782158, 0.123164, 0.205657, 0.354061, 0.621684, 1.10219", \
            "0.0238311, 0.0265084, 0.0311712, 0.0392266, 0.0532965, 0.0782149, 0.123178, 0.205666, 0.354058, 0.621681, 1.10219", \
            "0.0238355, 0.0265173, 0.031177, 0.0392358, 0.053285, 0.078217, 0.123175, 0.205669, 0.354056, 0.621685, 1.1022", \
            "0.0238524, 0.026536, 0.0312005, 0.039262, 0.0533017, 0.078222, 0.123177, 0.205661, 0.354062, 0.621686, 1.1022", \
            "0.0239031, 0.0265931, 0.0312587, 0.0393157, 0.0533507, 0.0782377, 0.123179, 0.205671, 0.354063, 0.621636, 1.1022", \
            "0.0240755, 0.0267669, 0.0314285, 0.0394795, 0.0534667, 0.0783055, 0.123205, 0.205669, 0.354061, 0.621664, 1.10219", \
            "0.0256214, 0.0282192, 0.0327261, 0.0405323, 0.0542494, 0.0788012, 0.123453, 0.205768, 0.354081, 0.621677, 1.1022", \
            "0.0290343, 0.031616, 0.0360852, 0.0438279, 0.0574204, 0.0814864, 0.125191, 0.206431, 0.354205, 0.621566, 1.1022", \
            "0.034138, 0.0367445, 0.0411277, 0.0485507, 0.0615748, 0.0850313, 0.12826, 0.208821, 0.355459, 0.621739, 1.10223", \
            "0.0404475, 0.043366, 0.0480927, 0.0555556, 0.0680284, 0.0903537, 0.132, 0.211198, 0.357396, 0.623278, 1.10271", \
            "0.0477387, 0.0511036, 0.0564649, 0.064646, 0.0771851, 0.0984796, 0.137964, 0.214631, 0.358846, 0.62476, 1.10425" \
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
      capacitance : 0.00327045;
      rise_capacitance : 0.00334524;
      fall_capacitance : 0.00319565;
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
            "0.0136441, 0.0143619, 0.0156443, 0.0179184, 0.0219192, 0.0289057, 0.0410226, 0.06235, 0.0997195, 0.166494, 0.286172", \
            "0.0135817, 0.014299, 0.0155814, 0.0178551, 0.0218556, 0.0288433, 0.0409633, 0.0622937, 0.0996637, 0.166438, 0.286114", \
            "0.0134912, 0.0142083, 0.0154896, 0.0177613, 0.0217622, 0.0287431, 0.0408645, 0.0622001, 0.0995745, 0.166349, 0.286026", \
            "0.0133688, 0.0140846, 0.0153632, 0.0176283, 0.0216162, 0.0285817, 0.0406972, 0.0620417, 0.0994297, 0.166215, 0.285898", \
            "0.0132073, 0.0139177, 0.0151859, 0.0174314, 0.0213882, 0.0283182, 0.040418, 0.0617795, 0.0992021, 0.166018, 0.285723", \
            "0.0130223, 0.0137177, 0.0149608, 0.0171691, 0.0210782, 0.02796, 0.0400365, 0.0614195, 0.0988965, 0.165768, 0.285515", \
            "0.0129198, 0.0135983, 0.0148144, 0.0169826, 0.0208377, 0.0276677, 0.0396967, 0.0610782, 0.0985992, 0.165531, 0.285331", \
            "0.0130094, 0.0136716, 0.0148619, 0.0169899, 0.0207896, 0.0275531, 0.0395239, 0.0608754, 0.0984401, 0.165402, 0.285263", \
            "0.013442, 0.0140875, 0.0152521, 0.0173403, 0.0210822, 0.0277734, 0.0396801, 0.0609721, 0.0985293, 0.165519, 0.285441", \
            "0.0144428, 0.0150736, 0.0162121, 0.0182603, 0.0219431, 0.028557, 0.0403756, 0.0615997, 0.0991178, 0.166107, 0.286076", \
            "0.0164094, 0.0170241, 0.0181356, 0.0201409, 0.0237625, 0.0302923, 0.042011, 0.063136, 0.10055, 0.16756, 0.287543" \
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
            "0.0240448, 0.0234718, 0.0224437, 0.0205954, 0.0172382, 0.0110818, -0.00018589, -0.0208102, -0.0577279, -0.1242, -0.243709", \
            "0.0238974, 0.0233243, 0.022296, 0.0204481, 0.0170923, 0.0109384, -0.00032678, -0.0209498, -0.0578676, -0.12434, -0.24385", \
            "0.0237114, 0.0231377, 0.0221083, 0.0202588, 0.0169019, 0.010749, -0.0005134, -0.0211341, -0.0580512, -0.124524, -0.244034", \
            "0.0235007, 0.0229253, 0.0218931, 0.0200391, 0.0166765, 0.0105202, -0.00074079, -0.0213571, -0.0582707, -0.124742, -0.244251", \
            "0.0232975, 0.0227198, 0.0216822, 0.0198187, 0.0164427, 0.0102753, -0.00098641, -0.0215939, -0.0584965, -0.12496, -0.244464", \
            "0.0231296, 0.0225449, 0.0214969, 0.0196161, 0.016217, 0.0100301, -0.00123241, -0.0218208, -0.0586981, -0.125141, -0.244629", \
            "0.0230567, 0.0224587, 0.0213883, 0.0194753, 0.0160381, 0.0098215, -0.00144386, -0.0220031, -0.0588363, -0.125239, -0.244697", \
            "0.0232709, 0.0226539, 0.0215538, 0.019597, 0.0161057, 0.00983681, -0.00145667, -0.0220062, -0.0588021, -0.125161, -0.244582", \
            "0.0239074, 0.0232695, 0.0221357, 0.0201316, 0.0165781, 0.0102416, -0.00110411, -0.0216727, -0.0584505, -0.124775, -0.244157", \
            "0.0252025, 0.0245392, 0.023367, 0.021309, 0.0176863, 0.01127, -0.00015039, -0.0207667, -0.0575539, -0.123858, -0.243207", \
            "0.0275478, 0.0268531, 0.0256348, 0.0235131, 0.0198097, 0.0133002, 0.00178467, -0.0189083, -0.0557349, -0.122039, -0.241366" \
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
            "0.0875598, 0.0901103, 0.0944303, 0.101594, 0.113365, 0.132769, 0.16536, 0.222079, 0.321347, 0.498484, 0.815858", \
            "0.0896402, 0.0921904, 0.0965101, 0.103673, 0.115443, 0.134851, 0.16745, 0.224176, 0.32344, 0.50058, 0.817953", \
            "0.0931223, 0.0956718, 0.0999892, 0.107148, 0.118905, 0.138309, 0.170912, 0.227653, 0.326925, 0.504065, 0.82144", \
            "0.0990101, 0.101557, 0.105868, 0.113011, 0.124738, 0.1441, 0.176689, 0.23345, 0.332761, 0.509925, 0.827313", \
            "0.108769, 0.111303, 0.115588, 0.122685, 0.134339, 0.153614, 0.186166, 0.242966, 0.342355, 0.519589, 0.837041", \
            "0.123955, 0.126468, 0.130717, 0.137755, 0.149328, 0.168512, 0.201022, 0.257882, 0.357405, 0.534783, 0.852331", \
            "0.142479, 0.145111, 0.149534, 0.156804, 0.168653, 0.188102, 0.220635, 0.277509, 0.377134, 0.554667, 0.872343", \
            "0.161271, 0.164067, 0.168729, 0.176304, 0.188472, 0.208206, 0.241131, 0.298517, 0.398211, 0.575859, 0.893665", \
            "0.176756, 0.17982, 0.184884, 0.192987, 0.205751, 0.226003, 0.259174, 0.316436, 0.416683, 0.594753, 0.912644", \
            "0.182466, 0.185944, 0.191623, 0.200563, 0.214308, 0.235498, 0.269277, 0.326621, 0.426592, 0.604959, 0.923552", \
            "0.167362, 0.171376, 0.177907, 0.188089, 0.203385, 0.226152, 0.261137, 0.318962, 0.418808, 0.596881, 0.915642" \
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
            "0.109564, 0.111861, 0.115642, 0.121642, 0.130847, 0.14469, 0.165562, 0.198346, 0.251814, 0.344391, 0.509239", \
            "0.111872, 0.114165, 0.117946, 0.123947, 0.133156, 0.147007, 0.167885, 0.200674, 0.254141, 0.346722, 0.511569", \
            "0.11599, 0.118279, 0.122057, 0.128053, 0.13726, 0.151113, 0.171996, 0.204789, 0.258261, 0.35084, 0.515688", \
            "0.123346, 0.125635, 0.129407, 0.135389, 0.144584, 0.158428, 0.179313, 0.212113, 0.265588, 0.358171, 0.523021", \
            "0.136165, 0.138445, 0.142204, 0.148172, 0.15734, 0.171167, 0.192049, 0.224861, 0.278351, 0.370942, 0.535797", \
            "0.158036, 0.160304, 0.164046, 0.169988, 0.179125, 0.192929, 0.213818, 0.24666, 0.300184, 0.392804, 0.557676", \
            "0.195188, 0.197451, 0.201181, 0.207101, 0.216225, 0.230036, 0.250973, 0.28389, 0.337486, 0.43016, 0.595064", \
            "0.250384, 0.252904, 0.257027, 0.263471, 0.273208, 0.287672, 0.309134, 0.342418, 0.396221, 0.488975, 0.653916", \
            "0.32451, 0.327457, 0.332258, 0.339721, 0.350801, 0.366756, 0.389829, 0.424677, 0.479703, 0.57284, 0.737781", \
            "0.426126, 0.429521, 0.435095, 0.443807, 0.456753, 0.475101, 0.500582, 0.53754, 0.594098, 0.6884, 0.85403", \
            "0.570132, 0.573994, 0.580374, 0.590369, 0.605371, 0.626717, 0.655838, 0.69608, 0.755029, 0.850482, 1.01643" \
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
            "0.0247583, 0.0271014, 0.0312571, 0.0385732, 0.0516503, 0.0753616, 0.118559, 0.197413, 0.33836, 0.591447, 1.04583", \
            "0.0247576, 0.0271068, 0.0312551, 0.0385763, 0.0516506, 0.0753566, 0.118559, 0.197414, 0.338373, 0.591452, 1.04583", \
            "0.024756, 0.0271089, 0.0312551, 0.038578, 0.0516523, 0.0753622, 0.118558, 0.197411, 0.338373, 0.591416, 1.04583", \
            "0.0247602, 0.0271051, 0.0312627, 0.0385891, 0.0516623, 0.0753748, 0.118558, 0.197415, 0.338368, 0.591465, 1.0458", \
            "0.0247779, 0.0271297, 0.0312866, 0.0386226, 0.0517068, 0.075417, 0.118583, 0.197428, 0.338374, 0.591444, 1.04582", \
            "0.0251599, 0.027497, 0.0316304, 0.0389218, 0.0519413, 0.0755589, 0.118651, 0.197439, 0.338317, 0.591421, 1.04582", \
            "0.0270863, 0.029429, 0.033535, 0.0408216, 0.0536284, 0.0767931, 0.119281, 0.197594, 0.338385, 0.591424, 1.04581", \
            "0.0297226, 0.0320549, 0.0361287, 0.0432259, 0.0558174, 0.0787239, 0.121064, 0.198862, 0.338874, 0.591443, 1.04584", \
            "0.0336479, 0.036005, 0.0400665, 0.0470313, 0.0592422, 0.0814263, 0.122685, 0.200056, 0.34005, 0.592511, 1.04596", \
            "0.0390808, 0.0415632, 0.0456992, 0.0526689, 0.0645064, 0.0857932, 0.125658, 0.201475, 0.340787, 0.593583, 1.04725", \
            "0.0459123, 0.0487167, 0.0532757, 0.0605464, 0.0723466, 0.0927054, 0.130732, 0.204364, 0.341907, 0.593944, 1.04829" \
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
            "0.0221004, 0.0236549, 0.0262838, 0.0306332, 0.0378619, 0.0500039, 0.0708076, 0.107793, 0.174444, 0.297045, 0.520672", \
            "0.0221017, 0.0236549, 0.0262838, 0.0306332, 0.0378572, 0.0500122, 0.0708114, 0.107782, 0.174454, 0.297042, 0.520675", \
            "0.0221022, 0.0236537, 0.0262855, 0.0306407, 0.037861, 0.0500132, 0.070807, 0.107792, 0.174455, 0.297038, 0.520676", \
            "0.0221037, 0.0236595, 0.0262913, 0.0306519, 0.0378699, 0.0500124, 0.0708097, 0.107787, 0.174439, 0.297039, 0.520671", \
            "0.0221047, 0.0236718, 0.0263034, 0.0306644, 0.0378976, 0.0500536, 0.0708371, 0.107803, 0.17446, 0.297041, 0.520671", \
            "0.0221428, 0.0237053, 0.026355, 0.0307372, 0.0379743, 0.0501298, 0.0708904, 0.107827, 0.174464, 0.29705, 0.520678", \
            "0.0225446, 0.0241248, 0.02676, 0.0311299, 0.0383332, 0.0504167, 0.071109, 0.107954, 0.174521, 0.297068, 0.520681", \
            "0.026262, 0.02786, 0.0304883, 0.0347148, 0.0416429, 0.0531473, 0.0730748, 0.10912, 0.175061, 0.297242, 0.520705", \
            "0.0317128, 0.0335374, 0.0364639, 0.0410002, 0.0479931, 0.0592028, 0.0785219, 0.1137, 0.178129, 0.298621, 0.520952", \
            "0.0382523, 0.0403724, 0.0438172, 0.0490678, 0.0567891, 0.0681934, 0.0866941, 0.120239, 0.182948, 0.301893, 0.522687", \
            "0.045664, 0.0481463, 0.0521394, 0.0582705, 0.0672743, 0.0799001, 0.0984408, 0.130305, 0.190016, 0.30586, 0.525075" \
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
      capacitance : 0.00319143;
      rise_capacitance : 0.00321244;
      fall_capacitance : 0.00317042;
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
            "0.0275554, 0.0282308, 0.029444, 0.0316159, 0.0355009, 0.0424374, 0.0547403, 0.0765893, 0.114727, 0.18216, 0.302369", \
            "0.0275191, 0.0281944, 0.0294077, 0.0315793, 0.0354644, 0.0424006, 0.0547042, 0.0765553, 0.114696, 0.182131, 0.302339", \
            "0.0274644, 0.0281396, 0.0293526, 0.0315239, 0.0354087, 0.0423441, 0.0546461, 0.0764965, 0.11464, 0.182077, 0.302288", \
            "0.0273842, 0.0280595, 0.0292726, 0.0314436, 0.0353275, 0.0422599, 0.0545539, 0.0763943, 0.114535, 0.181979, 0.302197", \
            "0.0272778, 0.0279529, 0.0291657, 0.0313357, 0.0352164, 0.0421389, 0.0544084, 0.0762144, 0.114337, 0.181794, 0.302035", \
            "0.0271465, 0.0278195, 0.0290289, 0.0311913, 0.0350542, 0.0419402, 0.054147, 0.0758779, 0.11396, 0.181443, 0.301743", \
            "0.0271143, 0.0277746, 0.0289608, 0.0310847, 0.0348863, 0.0416817, 0.0537719, 0.0753842, 0.1134, 0.180913, 0.301306", \
            "0.0273134, 0.027957, 0.029114, 0.031192, 0.0349216, 0.0416114, 0.0535638, 0.0750277, 0.112929, 0.180463, 0.300881", \
            "0.027901, 0.0285281, 0.0296581, 0.0316879, 0.0353422, 0.0419199, 0.0537224, 0.0750129, 0.11275, 0.180206, 0.300627", \
            "0.0291546, 0.0297643, 0.0308624, 0.032841, 0.0364146, 0.0428731, 0.0545115, 0.075601, 0.113139, 0.180444, 0.30081", \
            "0.0315045, 0.0320896, 0.0331495, 0.0350686, 0.0385536, 0.0448836, 0.0563446, 0.0772064, 0.114495, 0.181569, 0.301851" \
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
            "0.0400389, 0.0394109, 0.0382943, 0.0363204, 0.0328306, 0.0266311, 0.0155391, -0.00466563, -0.041064, -0.107076, -0.226235", \
            "0.0399429, 0.0393148, 0.038198, 0.0362247, 0.0327351, 0.0265367, 0.015447, -0.00475464, -0.0411507, -0.107162, -0.226322", \
            "0.0398096, 0.0391813, 0.0380645, 0.0360906, 0.0326004, 0.0264022, 0.0153141, -0.00488437, -0.0412772, -0.107288, -0.226448", \
            "0.0396374, 0.0390088, 0.0378907, 0.0359163, 0.0324247, 0.0262238, 0.0151336, -0.00506438, -0.0414542, -0.107461, -0.226621", \
            "0.039441, 0.0388117, 0.0376935, 0.0357169, 0.0322222, 0.0260147, 0.0149142, -0.00529096, -0.0416793, -0.107681, -0.226834", \
            "0.0392524, 0.0386229, 0.0375035, 0.0355238, 0.0320218, 0.0257991, 0.0146731, -0.00555482, -0.0419466, -0.107933, -0.227068", \
            "0.0391198, 0.038488, 0.0373633, 0.0353737, 0.031852, 0.0255938, 0.0144173, -0.00585529, -0.0422546, -0.108208, -0.227296", \
            "0.0392546, 0.0386107, 0.0374644, 0.0354396, 0.0318617, 0.0255212, 0.0142459, -0.00611156, -0.0425355, -0.108445, -0.227457", \
            "0.0401561, 0.0394828, 0.03829, 0.0361934, 0.0325123, 0.0260333, 0.0145922, -0.00592934, -0.0424606, -0.108389, -0.227351", \
            "0.042003, 0.0412894, 0.0400306, 0.0378335, 0.0340145, 0.0273617, 0.0157158, -0.00502198, -0.0417309, -0.107754, -0.226721", \
            "0.0452362, 0.0444742, 0.043135, 0.0408111, 0.036812, 0.029936, 0.0180399, -0.00296321, -0.0399198, -0.106121, -0.225167" \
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
            "0.12353, 0.12516, 0.12796, 0.132646, 0.140308, 0.152608, 0.172231, 0.204283, 0.257646, 0.350583, 0.515649", \
            "0.125685, 0.127312, 0.130112, 0.134798, 0.142461, 0.154761, 0.174385, 0.206439, 0.259805, 0.352747, 0.517813", \
            "0.12926, 0.130888, 0.133687, 0.138373, 0.146035, 0.158334, 0.177956, 0.21001, 0.263382, 0.356332, 0.521393", \
            "0.135249, 0.136878, 0.139676, 0.144362, 0.152023, 0.164319, 0.183931, 0.215975, 0.269344, 0.362299, 0.527376", \
            "0.145151, 0.146781, 0.149579, 0.154263, 0.16192, 0.174203, 0.193785, 0.225787, 0.279135, 0.372112, 0.537214", \
            "0.161468, 0.163093, 0.165886, 0.17056, 0.178192, 0.190427, 0.209934, 0.241844, 0.295146, 0.388153, 0.55333", \
            "0.187589, 0.189214, 0.192003, 0.196662, 0.204263, 0.216439, 0.235854, 0.267664, 0.320901, 0.413945, 0.579244", \
            "0.219161, 0.220906, 0.223894, 0.22885, 0.236858, 0.249521, 0.269431, 0.30163, 0.354934, 0.447934, 0.613307", \
            "0.251365, 0.25329, 0.25657, 0.261974, 0.27062, 0.28408, 0.304825, 0.337724, 0.3916, 0.485081, 0.650437", \
            "0.278379, 0.280549, 0.284251, 0.290321, 0.299941, 0.314662, 0.336796, 0.370921, 0.425461, 0.518919, 0.684683", \
            "0.289736, 0.292187, 0.296365, 0.303265, 0.31421, 0.330796, 0.3551, 0.391268, 0.447165, 0.54094, 0.706373" \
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
            "0.160485, 0.162114, 0.164888, 0.169469, 0.176765, 0.187911, 0.204338, 0.228371, 0.263579, 0.317954, 0.406909", \
            "0.163049, 0.16467, 0.167441, 0.172026, 0.17932, 0.190472, 0.206904, 0.230943, 0.266157, 0.320533, 0.409489", \
            "0.167409, 0.169037, 0.171805, 0.176388, 0.183681, 0.194833, 0.211268, 0.235313, 0.270531, 0.324911, 0.413868", \
            "0.174936, 0.176562, 0.179338, 0.183912, 0.191201, 0.202347, 0.218779, 0.242823, 0.278045, 0.332429, 0.421386", \
            "0.187743, 0.189363, 0.192136, 0.196705, 0.203989, 0.215122, 0.231539, 0.255575, 0.290798, 0.345185, 0.434148", \
            "0.209384, 0.211009, 0.213781, 0.21835, 0.225619, 0.236739, 0.253129, 0.277145, 0.312366, 0.366766, 0.455739", \
            "0.246605, 0.248228, 0.250989, 0.255549, 0.262804, 0.273892, 0.290246, 0.314238, 0.349463, 0.403894, 0.492905", \
            "0.308658, 0.310266, 0.313014, 0.317555, 0.324784, 0.33584, 0.352171, 0.376167, 0.41144, 0.465946, 0.555029", \
            "0.400206, 0.402021, 0.4051, 0.410161, 0.41816, 0.430244, 0.447729, 0.472799, 0.508832, 0.563814, 0.653138", \
            "0.523945, 0.52602, 0.529552, 0.535372, 0.544617, 0.558617, 0.578751, 0.606885, 0.645935, 0.703467, 0.794429", \
            "0.694072, 0.696434, 0.700466, 0.70711, 0.717694, 0.733861, 0.757315, 0.78995, 0.833683, 0.895213, 0.988986" \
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
            "0.0301386, 0.0314644, 0.0338215, 0.0378842, 0.0448557, 0.0569465, 0.0782532, 0.117099, 0.187815, 0.317342, 0.551785", \
            "0.0301307, 0.0314702, 0.0338166, 0.0378783, 0.0448623, 0.0569407, 0.078252, 0.117085, 0.187817, 0.31734, 0.551789", \
            "0.03013, 0.0314711, 0.0338224, 0.0378833, 0.044858, 0.056945, 0.0782575, 0.117087, 0.187811, 0.317348, 0.551806", \
            "0.0301306, 0.0314676, 0.033814, 0.0378761, 0.0448601, 0.0569428, 0.078261, 0.11711, 0.187809, 0.317347, 0.551777", \
            "0.0301376, 0.0314667, 0.0338261, 0.0378802, 0.0448581, 0.0569482, 0.0782751, 0.117125, 0.18783, 0.317345, 0.55178", \
            "0.0301356, 0.0314746, 0.0338332, 0.0378947, 0.0448929, 0.0569898, 0.0783192, 0.117161, 0.187847, 0.317335, 0.551781", \
            "0.0308303, 0.0321617, 0.034492, 0.0385115, 0.0454479, 0.0574676, 0.0786986, 0.11741, 0.187948, 0.317372, 0.551863", \
            "0.0341129, 0.0354687, 0.0378175, 0.0418725, 0.0487564, 0.0605843, 0.08137, 0.119264, 0.188906, 0.317553, 0.551893", \
            "0.0387629, 0.0401767, 0.042627, 0.0467552, 0.053661, 0.0653364, 0.0856225, 0.122752, 0.191561, 0.319127, 0.552501", \
            "0.0450726, 0.0466311, 0.0492793, 0.0536757, 0.0608347, 0.0724857, 0.0922107, 0.128058, 0.194934, 0.321176, 0.553908", \
            "0.052868, 0.0546516, 0.0576603, 0.0626148, 0.0704549, 0.0825886, 0.102076, 0.136384, 0.200719, 0.324124, 0.555144" \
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
            "0.0308086, 0.0318885, 0.0337316, 0.0367814, 0.0416434, 0.0492943, 0.0614062, 0.0814202, 0.115351, 0.175701, 0.286217", \
            "0.0308127, 0.0318928, 0.0337355, 0.0367746, 0.0416481, 0.0492908, 0.0613962, 0.0814185, 0.115349, 0.175695, 0.286222", \
            "0.0308058, 0.0318947, 0.0337327, 0.0367836, 0.0416487, 0.0492943, 0.0614056, 0.0814173, 0.115345, 0.175705, 0.286225", \
            "0.0308087, 0.0318883, 0.0337437, 0.0367841, 0.0416502, 0.0492898, 0.0614075, 0.081419, 0.115351, 0.175703, 0.286225", \
            "0.030806, 0.0318895, 0.0337436, 0.0367848, 0.0416452, 0.0493016, 0.0614204, 0.0814302, 0.115356, 0.175697, 0.286227", \
            "0.0308071, 0.0318895, 0.0337435, 0.0367865, 0.0416541, 0.0493173, 0.0614447, 0.0814645, 0.115377, 0.175717, 0.286233", \
            "0.0308283, 0.0319032, 0.0337513, 0.0368143, 0.0417029, 0.0493904, 0.0615356, 0.0815593, 0.115446, 0.175742, 0.286238", \
            "0.0313329, 0.0324253, 0.0342638, 0.0373257, 0.0422234, 0.0499051, 0.062021, 0.0819649, 0.115731, 0.175901, 0.286311", \
            "0.0371665, 0.0383053, 0.0402445, 0.0433989, 0.0483819, 0.0559477, 0.0675094, 0.0863015, 0.11869, 0.17759, 0.287088", \
            "0.0452855, 0.0465916, 0.0488067, 0.0524548, 0.0581575, 0.066645, 0.0788763, 0.0973965, 0.128495, 0.185131, 0.291642", \
            "0.0551406, 0.0566035, 0.0591754, 0.0633786, 0.0699802, 0.0798846, 0.0938701, 0.11343, 0.143512, 0.197339, 0.300207" \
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
