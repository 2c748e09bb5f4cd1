/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__buf_1 spec 518f3802ab08115c067fff86476b2f91f22b179585b1964f327a49bb3b73da5f pex ca927e18fb91e824f78fc28edd6de4c91dec755a6e03fd104c7e39e58c4cbaa1
 * cell ostrack_t408__buf_2 spec 3281f95b54f0939129d9582e927755f2a0e077a32c0483f0a68e0543434c81c7 pex 8abbf1308d7c28e5da6aadb7d0c99ff868a0ba7b69b0727ba43778fcf1b41c12
 * cell ostrack_t408__buf_4 spec bcda68cfd5ff2d55230c545b849fc19a4c05eca23486300b79b18f99c8ebfe7f pex dbce94d044ece7d32b79ebfbaeff276c7815ff67b023bc12abd14d98f1e6a788
 * cell ostrack_t408__fill_1 spec 4a0d3c9080339f59fac72b621a33962df542530bfffc0a2158071d2ac6bff72f pex d5bf50ac8f00aff7a97b9d3bab3cb42ad685b24a0a021b42cc31e9e092d01afa
 * cell ostrack_t408__fill_2 spec 08258061516406a1974061428ea264217e860e4075c9577d222efaffa87f8fcd pex 56ded1b5c6bf4e75aa3496455767ea6d2542dad11d04d5a8c27a02126210626a
 * cell ostrack_t408__fill_4 spec fb210ac3c8c5fe4e063d1baef54f667bdf8a4f7cd516ece3bef41968ced8c086 pex 20fbbbbe306664719106512fa48c321db11cfeebcfdf521066f23f3ce1b516e2
 * cell ostrack_t408__tap_1 spec d0ba390c52aca900cae99e2c4dc4efb8d862de650971147e4f1958ecce44e536 pex 3c359b522fe5e8d703c636542534ec033866385f66cef0e5727433032c91936d
 * cell ostrack_t408__tiehi_1 spec 417f142fbc648f2528c21094543df9ea9d5e783f1a0b6d4bdedaea6fc677e67a pex d9df666d0bacd992d1d727821f211d1e064a5b036f2e67894ffede12e779eae1
 * cell ostrack_t408__tielo_1 spec 4a499aaa9fdaf6fc3d1ff97d06e047dd747b5922584bd3746aa29a543c1fcfbd pex a47030c23eade195c6ce1e01f6f093fec4223abc8da9362a23e7504cc99daea1
 * all 3f850cc39ff9274ce3cd56879ec2b906ed78d94134278d9c46b1a72cc497ec01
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
  cell ("ostrack_t408__buf_1") {
    area : 9.384;
    cell_leakage_power : 0.00123759;
    leakage_power () {
      value : 0.0012312;
      when : "!A";
    }
    leakage_power () {
      value : 0.00124399;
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
      capacitance : 0.00355269;
      rise_capacitance : 0.00365671;
      fall_capacitance : 0.00344866;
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
            "0.00809314, 0.00908975, 0.0111225, 0.0151121, 0.023049, 0.0390728, 0.0707682, 0.139181, 0.275312", \
            "0.00797088, 0.00896671, 0.0109983, 0.014991, 0.0229288, 0.0389561, 0.070665, 0.139063, 0.275207", \
            "0.00778639, 0.00877668, 0.0107989, 0.0147872, 0.022728, 0.0387683, 0.0705103, 0.138888, 0.275056", \
            "0.00751658, 0.00848985, 0.0104872, 0.014459, 0.0216053, 0.0384854, 0.0703049, 0.138663, 0.274883", \
            "0.00723115, 0.00818257, 0.0101481, 0.0140952, 0.0214923, 0.0381723, 0.0701303, 0.138439, 0.274769", \
            "0.00710645, 0.00803574, 0.00996629, 0.0138771, 0.0215863, 0.0379598, 0.0701512, 0.138334, 0.274899", \
            "0.00733931, 0.00824609, 0.0101404, 0.014006, 0.0218725, 0.0380495, 0.0705507, 0.138518, 0.275548", \
            "0.00824448, 0.00912976, 0.0109877, 0.0148023, 0.0226429, 0.0383164, 0.0715325, 0.139293, 0.277101", \
            "0.0104457, 0.0113096, 0.0131299, 0.0168884, 0.0246627, 0.0407269, 0.0702881, 0.141275, 0.280123" \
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
            "0.0180975, 0.0173446, 0.0157162, 0.0122119, 0.00475967, -0.0109678, -0.0442602, -0.110865, -0.253993", \
            "0.0178304, 0.0170768, 0.015448, 0.011947, 0.00449481, -0.0112306, -0.0445065, -0.111127, -0.254239", \
            "0.0175208, 0.0167642, 0.0151314, 0.0116314, 0.0041798, -0.0115404, -0.0447879, -0.111436, -0.254517", \
            "0.0172257, 0.0164615, 0.014818, 0.0113162, 0.00329738, -0.0118425, -0.045035, -0.11172, -0.254742", \
            "0.0169909, 0.0162143, 0.014556, 0.0110531, 0.00322048, -0.0120502, -0.0451356, -0.111886, -0.254796", \
            "0.0169649, 0.0161703, 0.0144888, 0.0109739, 0.00338688, -0.0120754, -0.0449796, -0.111843, -0.254526", \
            "0.0173657, 0.0165513, 0.0148406, 0.0112965, 0.0038496, -0.0117404, -0.0444106, -0.111441, -0.253719", \
            "0.0185067, 0.0176718, 0.0159283, 0.012344, 0.00488886, -0.0110829, -0.0431862, -0.110373, -0.252027", \
            "0.0210019, 0.0201443, 0.0183638, 0.0147298, 0.00722555, -0.0084206, -0.0432736, -0.108026, -0.2489" \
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
            "0.0842244, 0.0899195, 0.101133, 0.122604, 0.16461, 0.24931, 0.421883, 0.77812, 1.51748", \
            "0.0869062, 0.0925976, 0.103808, 0.125289, 0.167291, 0.252003, 0.424575, 0.780814, 1.52016", \
            "0.0920849, 0.0977505, 0.108918, 0.130372, 0.172377, 0.257157, 0.429771, 0.78602, 1.52538", \
            "0.101876, 0.107467, 0.118522, 0.139885, 0.181978, 0.266909, 0.439692, 0.796045, 1.53545", \
            "0.117523, 0.123101, 0.134103, 0.155394, 0.197532, 0.282739, 0.455803, 0.812322, 1.55184", \
            "0.134492, 0.140259, 0.151565, 0.173301, 0.216068, 0.30145, 0.474786, 0.831531, 1.57119", \
            "0.148604, 0.15461, 0.166205, 0.188084, 0.230772, 0.317096, 0.49123, 0.848157, 1.58801", \
            "0.150741, 0.157223, 0.169472, 0.191953, 0.234775, 0.320724, 0.495452, 0.853627, 1.59364", \
            "0.123052, 0.130415, 0.143929, 0.167787, 0.211505, 0.297499, 0.471918, 0.8305, 1.57203" \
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
            "0.0940736, 0.0983794, 0.106416, 0.120663, 0.146328, 0.195025, 0.291905, 0.492736, 0.906809", \
            "0.0968517, 0.101156, 0.109194, 0.12345, 0.149096, 0.197794, 0.294709, 0.495504, 0.909611", \
            "0.103045, 0.107337, 0.115362, 0.129616, 0.155247, 0.20396, 0.300921, 0.501684, 0.915843", \
            "0.116079, 0.120346, 0.128341, 0.142587, 0.16818, 0.216992, 0.314047, 0.514732, 0.929011", \
            "0.141709, 0.14595, 0.153922, 0.168187, 0.193927, 0.242824, 0.340053, 0.540651, 0.955107", \
            "0.187164, 0.191645, 0.199999, 0.214678, 0.240812, 0.28996, 0.387417, 0.587932, 1.00269", \
            "0.254368, 0.259464, 0.268727, 0.284684, 0.312362, 0.363008, 0.461052, 0.661507, 1.07664", \
            "0.354387, 0.360553, 0.371525, 0.389569, 0.4193, 0.471439, 0.570717, 0.77217, 1.18772", \
            "0.511523, 0.518943, 0.532177, 0.553625, 0.586971, 0.641829, 0.742161, 0.943893, 1.36119" \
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
            "0.0312194, 0.0373081, 0.0502062, 0.0772045, 0.133888, 0.252164, 0.495767, 0.999936, 2.04689", \
            "0.0312226, 0.0373092, 0.0502099, 0.0772048, 0.133884, 0.252171, 0.495768, 0.999961, 2.0469", \
            "0.0312327, 0.0373187, 0.0502233, 0.0772118, 0.133889, 0.25217, 0.495766, 0.999934, 2.04689", \
            "0.0312943, 0.0373877, 0.0502787, 0.0772452, 0.133868, 0.252168, 0.495766, 0.999959, 2.0469", \
            "0.0322157, 0.0381379, 0.0507809, 0.0774859, 0.133929, 0.25217, 0.495768, 0.999945, 2.0469", \
            "0.0341242, 0.0401123, 0.0527868, 0.0794874, 0.135229, 0.252548, 0.495768, 0.999968, 2.0469", \
            "0.0369585, 0.0427808, 0.0550264, 0.0808764, 0.136473, 0.254302, 0.496912, 0.999948, 2.04689", \
            "0.0416461, 0.0472817, 0.0590439, 0.0838531, 0.13788, 0.254756, 0.498455, 1.00164, 2.04688", \
            "0.0492524, 0.0548162, 0.0660888, 0.0895994, 0.141458, 0.256132, 0.498725, 1.00317, 2.04889" \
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
            "0.0238085, 0.027393, 0.0346332, 0.0489846, 0.0782771, 0.139713, 0.269114, 0.539938, 1.10271", \
            "0.0238114, 0.0273973, 0.0346353, 0.0489844, 0.078261, 0.13972, 0.269121, 0.539924, 1.10269", \
            "0.0238223, 0.0274139, 0.0346491, 0.0489951, 0.0782999, 0.139722, 0.269116, 0.539937, 1.10268", \
            "0.0238633, 0.027459, 0.0347018, 0.0490385, 0.0782374, 0.139726, 0.26912, 0.539867, 1.10271", \
            "0.0240522, 0.0276536, 0.0348864, 0.0491838, 0.0783073, 0.139748, 0.269119, 0.539931, 1.10271", \
            "0.0263613, 0.0298584, 0.0368503, 0.0506959, 0.079175, 0.140096, 0.269182, 0.539909, 1.10271", \
            "0.031322, 0.034747, 0.0415623, 0.055114, 0.083131, 0.142879, 0.270259, 0.53997, 1.10269", \
            "0.0387202, 0.0424698, 0.0493667, 0.0622679, 0.0887465, 0.146621, 0.273001, 0.541549, 1.10281", \
            "0.0476281, 0.0521283, 0.0600611, 0.0733881, 0.0983774, 0.152907, 0.27563, 0.543307, 1.10475" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_2") {
    area : 13.1376;
    cell_leakage_power : 0.00178458;
    leakage_power () {
      value : 0.00162833;
      when : "!A";
    }
    leakage_power () {
      value : 0.00194082;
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
      capacitance : 0.00327115;
      rise_capacitance : 0.003346;
      fall_capacitance : 0.00319629;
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
            "0.0135835, 0.0145491, 0.0165618, 0.0206426, 0.0288182, 0.0453008, 0.0783263, 0.142946, 0.286106", \
            "0.0135047, 0.01447, 0.0164818, 0.0205618, 0.0287408, 0.0452212, 0.0782515, 0.142907, 0.286028", \
            "0.0133784, 0.0143427, 0.0163516, 0.0204235, 0.0285963, 0.0450708, 0.0781123, 0.142844, 0.285901", \
            "0.0131971, 0.014156, 0.0161509, 0.0201921, 0.0283283, 0.0447809, 0.0778537, 0.142746, 0.285706", \
            "0.012967, 0.0139028, 0.0158544, 0.0198297, 0.0279008, 0.0427672, 0.0774496, 0.14265, 0.285449", \
            "0.0128645, 0.0137729, 0.0156758, 0.0195743, 0.0275613, 0.0432055, 0.0770654, 0.142817, 0.285235", \
            "0.013119, 0.0140003, 0.0158537, 0.0196731, 0.0275584, 0.0437058, 0.076934, 0.143542, 0.28525", \
            "0.0140708, 0.014926, 0.0167308, 0.0204697, 0.0282415, 0.0443718, 0.0756492, 0.14488, 0.285799", \
            "0.0163609, 0.0171886, 0.0189433, 0.0225982, 0.0302445, 0.0462243, 0.0791054, 0.146962, 0.287492" \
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
            "0.0240307, 0.0232594, 0.0216383, 0.0182571, 0.0110299, -0.00432799, -0.0365959, -0.106203, -0.243723", \
            "0.02384, 0.0230687, 0.0214474, 0.0180684, 0.010847, -0.00451256, -0.036779, -0.106343, -0.24391", \
            "0.0235951, 0.0228226, 0.0211984, 0.0178143, 0.0105966, -0.0047676, -0.0370316, -0.106518, -0.24416", \
            "0.0233364, 0.0225594, 0.020927, 0.0175291, 0.0103055, -0.00506822, -0.037319, -0.106669, -0.244434", \
            "0.0231241, 0.0223379, 0.0206866, 0.0172572, 0.0100109, -0.00651443, -0.0375868, -0.106695, -0.244653", \
            "0.0230762, 0.0222661, 0.0205719, 0.0170819, 0.00978869, -0.00615555, -0.037762, -0.106435, -0.244718", \
            "0.0235221, 0.0226795, 0.0209285, 0.0173561, 0.00997356, -0.00556214, -0.0376091, -0.105648, -0.244434", \
            "0.0247974, 0.0239156, 0.0221, 0.0184328, 0.0109339, -0.00461287, -0.0381666, -0.104176, -0.243528", \
            "0.0275465, 0.0266146, 0.0247179, 0.0209377, 0.0132987, -0.00238944, -0.0346801, -0.101743, -0.241377" \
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
            "0.0874261, 0.0908391, 0.0974558, 0.109748, 0.132668, 0.176838, 0.264597, 0.444166, 0.815885", \
            "0.0902288, 0.0936413, 0.100257, 0.112548, 0.13547, 0.179628, 0.267395, 0.446963, 0.818684", \
            "0.0955761, 0.0989864, 0.105595, 0.117867, 0.140765, 0.184892, 0.272685, 0.452274, 0.824004", \
            "0.105744, 0.109141, 0.115716, 0.127915, 0.150712, 0.194814, 0.282683, 0.462364, 0.834136", \
            "0.123833, 0.127196, 0.133702, 0.145786, 0.168446, 0.212522, 0.300528, 0.480424, 0.852336", \
            "0.147097, 0.15066, 0.157481, 0.169967, 0.19307, 0.23737, 0.325449, 0.505552, 0.877633", \
            "0.169594, 0.173489, 0.18083, 0.193963, 0.217594, 0.262287, 0.351063, 0.531466, 0.903692", \
            "0.182292, 0.186773, 0.195058, 0.209429, 0.234282, 0.279592, 0.368111, 0.549111, 0.92198", \
            "0.167175, 0.172513, 0.182317, 0.198854, 0.226046, 0.272987, 0.361757, 0.542346, 0.915645" \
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
            "0.109432, 0.112494, 0.118204, 0.128085, 0.144607, 0.172454, 0.221577, 0.315531, 0.509319", \
            "0.112573, 0.115634, 0.121343, 0.131228, 0.147761, 0.175583, 0.22471, 0.318704, 0.512447", \
            "0.119048, 0.122105, 0.127804, 0.137679, 0.154211, 0.181998, 0.231133, 0.325192, 0.518884", \
            "0.132185, 0.135233, 0.140915, 0.150761, 0.167271, 0.195052, 0.244203, 0.338377, 0.53193", \
            "0.157942, 0.160975, 0.166626, 0.176425, 0.192898, 0.22071, 0.26994, 0.364285, 0.557722", \
            "0.207294, 0.210342, 0.216011, 0.225832, 0.242355, 0.270319, 0.319671, 0.414267, 0.607505", \
            "0.284549, 0.288179, 0.294833, 0.306026, 0.324122, 0.35366, 0.404142, 0.499184, 0.692297", \
            "0.397326, 0.401707, 0.409778, 0.423335, 0.444584, 0.477254, 0.530443, 0.627433, 0.821185", \
            "0.569972, 0.575139, 0.584718, 0.600988, 0.626664, 0.664775, 0.722363, 0.821764, 1.01646" \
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
            "0.0246544, 0.0278126, 0.0343084, 0.0475429, 0.0752856, 0.134347, 0.25768, 0.513942, 1.0463", \
            "0.024656, 0.0278139, 0.0343052, 0.0475441, 0.0752854, 0.134341, 0.257678, 0.51394, 1.04632", \
            "0.0246536, 0.0278147, 0.0343076, 0.0475502, 0.0752909, 0.134335, 0.25768, 0.513944, 1.04631", \
            "0.0246626, 0.0278219, 0.0343332, 0.0475804, 0.0753223, 0.134361, 0.25768, 0.51394, 1.04629", \
            "0.0250447, 0.0281959, 0.0346657, 0.0478496, 0.0754855, 0.134387, 0.257686, 0.513942, 1.04632", \
            "0.0275172, 0.0306648, 0.0370771, 0.0501151, 0.0772485, 0.135266, 0.257813, 0.513947, 1.04629", \
            "0.031365, 0.0345057, 0.040821, 0.0534309, 0.079821, 0.137199, 0.259301, 0.514576, 1.04631", \
            "0.037433, 0.0406901, 0.0470068, 0.0592166, 0.0844158, 0.139766, 0.260435, 0.515939, 1.04741", \
            "0.0457245, 0.04946, 0.0563502, 0.0686508, 0.0925747, 0.145073, 0.262624, 0.516614, 1.04876" \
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
            "0.0220311, 0.0241137, 0.0281375, 0.0356486, 0.0499767, 0.0783535, 0.136261, 0.259501, 0.521392", \
            "0.0220255, 0.0241185, 0.0281388, 0.03565, 0.0499729, 0.0783516, 0.136257, 0.259498, 0.521439", \
            "0.0220307, 0.0241191, 0.0281409, 0.0356554, 0.0499788, 0.0783539, 0.13626, 0.259495, 0.521398", \
            "0.0220368, 0.0241276, 0.0281556, 0.0356776, 0.0500034, 0.0783809, 0.136265, 0.259489, 0.521467", \
            "0.0220712, 0.0241683, 0.0282172, 0.0357635, 0.0500918, 0.0783414, 0.136283, 0.259484, 0.52147", \
            "0.0230186, 0.0250671, 0.0290432, 0.0364819, 0.0506473, 0.0786885, 0.13644, 0.25952, 0.521466", \
            "0.0287334, 0.0309744, 0.035098, 0.0423562, 0.055827, 0.0827061, 0.138773, 0.260243, 0.521548", \
            "0.0363937, 0.0391258, 0.044049, 0.052161, 0.0655851, 0.0910472, 0.145037, 0.264181, 0.522943", \
            "0.0455114, 0.0487947, 0.0547692, 0.0646115, 0.079811, 0.104786, 0.155273, 0.269792, 0.525859" \
          );
        }
      }
    }
  }
  cell ("ostrack_t408__buf_4") {
    area : 16.8912;
    cell_leakage_power : 0.00298232;
    leakage_power () {
      value : 0.00249876;
      when : "!A";
    }
    leakage_power () {
      value : 0.00346587;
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
      capacitance : 0.00318662;
      rise_capacitance : 0.00320768;
      fall_capacitance : 0.00316556;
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
            "0.0275393, 0.0284488, 0.0303582, 0.0342889, 0.042396, 0.05867, 0.0929856, 0.161555, 0.290604", \
            "0.0274931, 0.0284025, 0.0303118, 0.0342426, 0.0423515, 0.0586579, 0.0929407, 0.161514, 0.290688", \
            "0.0274154, 0.0283248, 0.0302337, 0.0341645, 0.042275, 0.0586312, 0.0928473, 0.161427, 0.290837", \
            "0.0272959, 0.0282053, 0.0301143, 0.0340441, 0.0421499, 0.0585631, 0.0926544, 0.16124, 0.291092", \
            "0.0271391, 0.0280458, 0.0299484, 0.0338613, 0.0419265, 0.0583592, 0.092236, 0.160826, 0.291503", \
            "0.02713, 0.0280143, 0.0298722, 0.0337028, 0.041634, 0.0579922, 0.0915793, 0.160152, 0.292351", \
            "0.0275348, 0.0283918, 0.0301961, 0.0339291, 0.0417003, 0.0578907, 0.0899139, 0.159634, 0.294548", \
            "0.028753, 0.0295797, 0.0313258, 0.0349548, 0.0425515, 0.0584914, 0.0914321, 0.159696, 0.298084", \
            "0.0314996, 0.0322875, 0.0339634, 0.0374745, 0.0448811, 0.0605346, 0.0931557, 0.160725, 0.301462" \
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
            "0.0388198, 0.0379703, 0.0362068, 0.0326263, 0.0252665, 0.00953786, -0.0201931, -0.086817, -0.235112", \
            "0.0387293, 0.0378803, 0.0361185, 0.032539, 0.0251845, 0.00949243, -0.0203104, -0.0869317, -0.235088", \
            "0.0386083, 0.0377579, 0.0359965, 0.032418, 0.0250684, 0.00943117, -0.020496, -0.0871147, -0.235022", \
            "0.0384766, 0.0376268, 0.0358653, 0.0322878, 0.0249407, 0.00937886, -0.0207624, -0.0873725, -0.234848", \
            "0.0384086, 0.037559, 0.0357968, 0.0322163, 0.0248638, 0.00938296, -0.0210833, -0.0876773, -0.234451", \
            "0.0385157, 0.0376615, 0.0358894, 0.0322875, 0.0248968, 0.00946582, -0.0214743, -0.088031, -0.233653", \
            "0.0393198, 0.0384372, 0.0366097, 0.0329134, 0.0253828, 0.0098569, -0.0232814, -0.0882341, -0.231932", \
            "0.0413636, 0.0404208, 0.0384864, 0.0346233, 0.0268654, 0.0110868, -0.0211707, -0.0877396, -0.228981", \
            "0.0452214, 0.0441996, 0.0421165, 0.0380109, 0.0299258, 0.0137687, -0.0188178, -0.0861, -0.225515" \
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
            "0.123467, 0.125654, 0.129962, 0.137994, 0.152575, 0.1789, 0.227431, 0.322256, 0.515675", \
            "0.126362, 0.128549, 0.132857, 0.14089, 0.15547, 0.181798, 0.230311, 0.325142, 0.518561", \
            "0.131836, 0.134022, 0.13833, 0.146362, 0.16094, 0.187262, 0.235736, 0.330576, 0.524006", \
            "0.142161, 0.144347, 0.148654, 0.156683, 0.17125, 0.197536, 0.245972, 0.340815, 0.534275", \
            "0.161439, 0.163622, 0.16792, 0.175925, 0.190431, 0.216603, 0.264954, 0.359801, 0.55336", \
            "0.195199, 0.197421, 0.201773, 0.209822, 0.224322, 0.250406, 0.298641, 0.39348, 0.587215", \
            "0.235414, 0.237862, 0.242637, 0.251384, 0.266846, 0.293958, 0.342959, 0.438111, 0.631856", \
            "0.27255, 0.275368, 0.28084, 0.290745, 0.307839, 0.336757, 0.387049, 0.482677, 0.677072", \
            "0.289684, 0.292964, 0.299368, 0.310988, 0.330775, 0.362923, 0.415903, 0.512512, 0.706461" \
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
            "0.160432, 0.162608, 0.166853, 0.17458, 0.187862, 0.209456, 0.244193, 0.301944, 0.405631", \
            "0.16388, 0.166056, 0.170303, 0.178031, 0.191321, 0.212947, 0.247642, 0.305395, 0.409156", \
            "0.170646, 0.172821, 0.177063, 0.184789, 0.198078, 0.21974, 0.254359, 0.312115, 0.416006", \
            "0.183869, 0.186041, 0.19028, 0.197997, 0.211275, 0.232954, 0.267515, 0.325284, 0.429385", \
            "0.209388, 0.211558, 0.215793, 0.223501, 0.236757, 0.258418, 0.292981, 0.350763, 0.455159", \
            "0.2593, 0.261465, 0.265688, 0.273369, 0.286575, 0.308178, 0.342743, 0.400563, 0.505336", \
            "0.350991, 0.353254, 0.357647, 0.365588, 0.37908, 0.400954, 0.435771, 0.493834, 0.599012", \
            "0.489324, 0.492002, 0.49722, 0.506681, 0.522781, 0.548261, 0.586771, 0.64785, 0.754712", \
            "0.694047, 0.697201, 0.703357, 0.714574, 0.733854, 0.76468, 0.810172, 0.877616, 0.989028" \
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
            "0.0300956, 0.0319008, 0.0355596, 0.0427352, 0.0569415, 0.0860319, 0.147242, 0.277606, 0.552177", \
            "0.030096, 0.0319036, 0.035559, 0.0427359, 0.0569443, 0.0860324, 0.147243, 0.277606, 0.552179", \
            "0.030096, 0.0319024, 0.0355561, 0.0427342, 0.0569447, 0.0860347, 0.147244, 0.277606, 0.552178", \
            "0.030096, 0.0318965, 0.0355602, 0.042733, 0.0569469, 0.0860456, 0.147245, 0.277609, 0.552178", \
            "0.0301028, 0.0319122, 0.0355752, 0.0427615, 0.0569934, 0.0861061, 0.147284, 0.277618, 0.552179", \
            "0.0315537, 0.033343, 0.0369383, 0.0439937, 0.0579609, 0.0867378, 0.1476, 0.277688, 0.55218", \
            "0.0361616, 0.0380187, 0.0417318, 0.048862, 0.0626899, 0.0907755, 0.150313, 0.278836, 0.552297", \
            "0.0432549, 0.0452958, 0.0492773, 0.0566697, 0.0703991, 0.0974879, 0.154939, 0.281542, 0.553856", \
            "0.0527623, 0.0551654, 0.0598016, 0.0681211, 0.0825441, 0.108894, 0.163394, 0.28575, 0.555557" \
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
            "0.0307663, 0.032224, 0.0350548, 0.0401964, 0.0492847, 0.0655676, 0.0962004, 0.157386, 0.286852", \
            "0.0307679, 0.0322283, 0.0350524, 0.0402023, 0.0492854, 0.0655623, 0.0961984, 0.157385, 0.286835", \
            "0.030775, 0.032228, 0.0350548, 0.0402036, 0.0492848, 0.0655626, 0.0961935, 0.157368, 0.286826", \
            "0.0307715, 0.0322276, 0.0350565, 0.0402007, 0.0492916, 0.0655703, 0.0962174, 0.157373, 0.286801", \
            "0.0307772, 0.0322296, 0.0350591, 0.0402076, 0.0493096, 0.0656071, 0.0962589, 0.157392, 0.286768", \
            "0.0307948, 0.0322607, 0.0350993, 0.0402768, 0.0494178, 0.0657435, 0.0963685, 0.157458, 0.286742", \
            "0.0337576, 0.0351949, 0.0379768, 0.0430051, 0.0518103, 0.0675621, 0.0974606, 0.158107, 0.286979", \
            "0.0430026, 0.0447118, 0.0480032, 0.0538742, 0.0636465, 0.0795, 0.107683, 0.165263, 0.29046", \
            "0.0550284, 0.0570457, 0.060965, 0.0680155, 0.0798365, 0.0981275, 0.126535, 0.180629, 0.300592" \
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
    cell_leakage_power : 7.494e-08;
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
    cell_leakage_power : -1.27773e-05;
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
