/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80 format 1 n_index 11
 * tool char.py b2ff3373c3dfc1aa30c9cdecfc62fd747be3d6747463e8ad2801936f3f285be9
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
 * all 8b5aefd82239eb6ce49abb1328af2e676e7700bb98f7b4d82620a4f85fafaf55
 * output library a9e99f246a4ece3d14455878a310fda8c7c22e23f70ce7c9766e134243163216
 * output cell ostrack_t408__buf_1 d7fbb5577aada22c9d39d7e117d0f36555f618bd3d4e8c5379e4b2453653bbca
 * output cell ostrack_t408__buf_2 438fec20fb9bf00dcefe89005edbb57e45e1b388e3c9e49d03c2a4b966b9b4c9
 * output cell ostrack_t408__buf_4 5484719145a3ccf67f05f990a713e97e7c394c9555a894b3aa18f60005dfff65
 * output cell ostrack_t408__fill_1 848c8004744b6629ea04a947ceeff2dad10f20dfa93155b0305742f29dc0b244
 * output cell ostrack_t408__fill_2 6063a9d53ec87600224bb293ee48eb6e3977048f3a44d315cb1d6bce1f0f65dc
 * output cell ostrack_t408__fill_4 6fe0b503ae15217d32181f6a26e64df6fe9e41cca35d46b1a6f44a54a45167d7
 * output cell ostrack_t408__tap_1 12ce64cef86416b955f0010dfa279da9fb91af5cdd79de03e37841a43084bc95
 * output cell ostrack_t408__tiehi_1 232c35bb88834a8967b22487b88479b721aba694bbaf28f8d10b6f6a7d05d440
 * output cell ostrack_t408__tielo_1 3b5c28af1050ad8d03aa3d91b006b01292487b3f227aeae16b30c646ff1c0cb0
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V
 * slew index (ns, 20-80 %, input ramp linear): 0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5
 * load index (pF): 0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167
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
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.00809314, 0.00883589, 0.0101423, 0.0124067, 0.0162714, 0.023049, 0.0348295, 0.055752, 0.0929846, 0.159593, 0.275312", \
            "0.00799933, 0.00874208, 0.0100483, 0.012313, 0.0161822, 0.0229576, 0.0347404, 0.0556642, 0.092895, 0.159503, 0.275231", \
            "0.0078695, 0.00860945, 0.00991226, 0.0121738, 0.0160461, 0.0228211, 0.0346095, 0.0555391, 0.092769, 0.159377, 0.275121", \
            "0.00769101, 0.0084246, 0.00971712, 0.0119674, 0.0158387, 0.0217127, 0.0344183, 0.0553648, 0.0926029, 0.159216, 0.274987", \
            "0.00745227, 0.00817396, 0.00944972, 0.0116813, 0.0155497, 0.0215695, 0.0341635, 0.0551454, 0.0924031, 0.159031, 0.274852", \
            "0.00723115, 0.00793959, 0.00919623, 0.0114064, 0.0152668, 0.0214923, 0.0339066, 0.0549318, 0.0922106, 0.15886, 0.274769", \
            "0.00711035, 0.00780489, 0.00904172, 0.0112272, 0.0150718, 0.0215518, 0.0337125, 0.0547864, 0.0920895, 0.158767, 0.274844", \
            "0.00718769, 0.00786844, 0.00908494, 0.0112439, 0.0150635, 0.0217303, 0.0336825, 0.0547996, 0.087891, 0.158831, 0.275207", \
            "0.00759533, 0.00826296, 0.00945917, 0.0115903, 0.0153781, 0.0220867, 0.0331284, 0.0551007, 0.089775, 0.159176, 0.276033", \
            "0.00855303, 0.00920774, 0.0103838, 0.0124862, 0.0162383, 0.0229171, 0.0346953, 0.0559063, 0.0921117, 0.160021, 0.277569", \
            "0.0104457, 0.0110875, 0.012243, 0.0143151, 0.0180276, 0.0246627, 0.0364623, 0.0572435, 0.0946925, 0.161736, 0.280123" \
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
            "0.0180975, 0.0175401, 0.0165168, 0.0146279, 0.011115, 0.00475967, -0.00677091, -0.0276856, -0.0647058, -0.13128, -0.253993", \
            "0.0178889, 0.0173309, 0.0163079, 0.0144199, 0.0109103, 0.00455366, -0.00697545, -0.0278885, -0.0649102, -0.131485, -0.254185", \
            "0.0176478, 0.0170881, 0.0160629, 0.0141751, 0.0106692, 0.00430977, -0.00721604, -0.0281262, -0.0651511, -0.131725, -0.254405", \
            "0.0173976, 0.0168351, 0.0158052, 0.0139139, 0.0104109, 0.00340719, -0.0074724, -0.0283766, -0.0654003, -0.131972, -0.254619", \
            "0.0171728, 0.0166043, 0.0155672, 0.0136691, 0.0101705, 0.00326918, -0.00770246, -0.0285909, -0.0656094, -0.132178, -0.254771", \
            "0.0169909, 0.0164145, 0.0153676, 0.013462, 0.00997136, 0.00322048, -0.00786543, -0.028724, -0.0657372, -0.132296, -0.254796", \
            "0.016943, 0.0163556, 0.0152943, 0.0133758, 0.00988696, 0.00333092, -0.00791517, -0.0287349, -0.0657374, -0.132284, -0.254616", \
            "0.0171391, 0.0165396, 0.0154621, 0.0135248, 0.0100249, 0.0036232, -0.00776075, -0.0285424, -0.0684406, -0.132063, -0.254123", \
            "0.0177079, 0.0170963, 0.0160009, 0.0140412, 0.0105201, 0.00416305, -0.00791121, -0.0280246, -0.0668679, -0.131518, -0.253174", \
            "0.0188702, 0.0182459, 0.0171313, 0.0151464, 0.0115974, 0.00522366, -0.00627626, -0.026962, -0.0647629, -0.130425, -0.251537", \
            "0.0210019, 0.0203637, 0.0192281, 0.0172146, 0.0136314, 0.00722555, -0.00424607, -0.0252674, -0.0621302, -0.128414, -0.2489" \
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
            "0.0842244, 0.0884846, 0.0957728, 0.108076, 0.128882, 0.16461, 0.226886, 0.33784, 0.534143, 0.885965, 1.51748", \
            "0.086219, 0.0904787, 0.0977656, 0.110071, 0.130888, 0.166611, 0.228895, 0.339851, 0.536147, 0.88796, 1.51948", \
            "0.0895905, 0.0938397, 0.101112, 0.113403, 0.13422, 0.169937, 0.232249, 0.343222, 0.53953, 0.891345, 1.52286", \
            "0.0953052, 0.0995247, 0.106751, 0.118989, 0.139781, 0.175553, 0.237906, 0.348946, 0.545294, 0.897137, 1.52866", \
            "0.104592, 0.108759, 0.115911, 0.128069, 0.14882, 0.184649, 0.247145, 0.358342, 0.554798, 0.906711, 1.53828", \
            "0.117523, 0.121697, 0.128836, 0.140954, 0.161669, 0.197532, 0.2602, 0.371587, 0.568166, 0.920197, 1.55184", \
            "0.131149, 0.135446, 0.14278, 0.155183, 0.176341, 0.212398, 0.275156, 0.386706, 0.583463, 0.935619, 1.56735", \
            "0.14376, 0.148171, 0.155636, 0.168133, 0.189239, 0.225611, 0.289241, 0.401012, 0.597933, 0.950206, 1.58203", \
            "0.151627, 0.156251, 0.163993, 0.176775, 0.198044, 0.234335, 0.297676, 0.410374, 0.607972, 0.960329, 1.59227", \
            "0.148399, 0.153374, 0.161589, 0.174908, 0.196622, 0.233054, 0.296223, 0.408653, 0.606858, 0.960164, 1.59221", \
            "0.123052, 0.128599, 0.137601, 0.151859, 0.174482, 0.211505, 0.274787, 0.387056, 0.58507, 0.938875, 1.57203" \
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
            "0.0940736, 0.0973093, 0.10264, 0.11116, 0.124634, 0.146328, 0.182291, 0.24497, 0.355478, 0.553386, 0.906809", \
            "0.0961004, 0.0993361, 0.104666, 0.113189, 0.126671, 0.148349, 0.184316, 0.247002, 0.357517, 0.555412, 0.908854", \
            "0.0999706, 0.103201, 0.108525, 0.117046, 0.130533, 0.152192, 0.188162, 0.250858, 0.361376, 0.559275, 0.91275", \
            "0.107182, 0.110402, 0.115712, 0.124221, 0.137709, 0.159247, 0.19533, 0.258042, 0.368549, 0.566464, 0.920008", \
            "0.119958, 0.123161, 0.128449, 0.136941, 0.150434, 0.172073, 0.208148, 0.270885, 0.3814, 0.57931, 0.932948", \
            "0.141709, 0.144896, 0.150167, 0.158657, 0.17218, 0.193927, 0.230053, 0.292866, 0.403366, 0.601314, 0.955107", \
            "0.176577, 0.179865, 0.185268, 0.193917, 0.207618, 0.229561, 0.265818, 0.328736, 0.439281, 0.637227, 0.991255", \
            "0.224418, 0.228025, 0.233901, 0.243196, 0.257711, 0.280575, 0.317545, 0.380693, 0.49079, 0.689204, 1.04349", \
            "0.289448, 0.293589, 0.300208, 0.310411, 0.325929, 0.349791, 0.387742, 0.451978, 0.562938, 0.76096, 1.11559", \
            "0.380173, 0.385009, 0.39271, 0.40438, 0.421514, 0.446895, 0.486075, 0.550894, 0.66262, 0.861336, 1.2163", \
            "0.511523, 0.517123, 0.52606, 0.539599, 0.559177, 0.586971, 0.628065, 0.693995, 0.805927, 1.00486, 1.36119" \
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
            "0.0312194, 0.035743, 0.0439075, 0.0586749, 0.0854559, 0.133888, 0.22067, 0.377, 0.654629, 1.15261, 2.04689", \
            "0.0312219, 0.0357431, 0.0439066, 0.0586732, 0.0854554, 0.133884, 0.220664, 0.376998, 0.654632, 1.15263, 2.04688", \
            "0.0312269, 0.0357494, 0.043913, 0.0586791, 0.0854579, 0.133884, 0.220665, 0.377001, 0.654629, 1.15263, 2.04688", \
            "0.0312431, 0.0357689, 0.0439356, 0.0586998, 0.085469, 0.133862, 0.220668, 0.377001, 0.65464, 1.15264, 2.04689", \
            "0.031335, 0.0358587, 0.0440173, 0.0587575, 0.0855019, 0.133872, 0.22067, 0.377001, 0.654647, 1.15262, 2.04689", \
            "0.0322157, 0.0366083, 0.0445922, 0.0591313, 0.0856835, 0.133929, 0.220678, 0.377001, 0.654616, 1.15264, 2.0469", \
            "0.0337211, 0.0382009, 0.0462682, 0.0609346, 0.0871566, 0.134828, 0.220883, 0.377008, 0.654635, 1.15264, 2.04689", \
            "0.0356413, 0.0400237, 0.0478842, 0.0621282, 0.0882628, 0.136295, 0.222351, 0.377874, 0.654533, 1.15263, 2.0469", \
            "0.0385567, 0.0428385, 0.0504899, 0.0643034, 0.0897322, 0.136863, 0.223124, 0.379212, 0.655909, 1.1528, 2.0469", \
            "0.0428923, 0.0470689, 0.0544739, 0.0677954, 0.0923665, 0.138366, 0.223569, 0.379616, 0.657189, 1.15441, 2.04727", \
            "0.0492524, 0.0534092, 0.0606255, 0.0734053, 0.0969359, 0.141458, 0.225151, 0.380095, 0.657556, 1.15568, 2.04889" \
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
            "0.0238085, 0.0264865, 0.0311477, 0.0392117, 0.053274, 0.0782771, 0.123215, 0.205738, 0.35442, 0.621955, 1.10271", \
            "0.0238063, 0.0264891, 0.0311454, 0.0392094, 0.0532716, 0.0782921, 0.123228, 0.205727, 0.354351, 0.621995, 1.10271", \
            "0.0238164, 0.0264934, 0.0311553, 0.0392202, 0.0532772, 0.0782586, 0.123213, 0.205727, 0.354335, 0.621997, 1.10271", \
            "0.0238335, 0.0265106, 0.0311777, 0.0392391, 0.0532929, 0.0782278, 0.123213, 0.205726, 0.354421, 0.621988, 1.10269", \
            "0.0238824, 0.0265702, 0.0312348, 0.0392946, 0.0533349, 0.0782427, 0.123228, 0.205735, 0.354453, 0.621941, 1.10271", \
            "0.0240522, 0.0267453, 0.0314092, 0.0394495, 0.0534556, 0.0783073, 0.123248, 0.205738, 0.354429, 0.621957, 1.10271", \
            "0.0255873, 0.0281848, 0.0326991, 0.0405037, 0.0542262, 0.078793, 0.123503, 0.205821, 0.354463, 0.621968, 1.1027", \
            "0.0289764, 0.0315655, 0.0360349, 0.0437807, 0.0573837, 0.0814718, 0.12527, 0.2065, 0.354337, 0.621981, 1.10271", \
            "0.034068, 0.036677, 0.041069, 0.0485056, 0.0615236, 0.0850057, 0.128261, 0.208909, 0.355591, 0.622166, 1.1027", \
            "0.0403819, 0.0433075, 0.0480007, 0.0554711, 0.0679551, 0.0902913, 0.131973, 0.211266, 0.357508, 0.623633, 1.10319", \
            "0.0476281, 0.051029, 0.0563948, 0.0645524, 0.0771023, 0.0983774, 0.137925, 0.214647, 0.358954, 0.625146, 1.10475" \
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
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0135835, 0.0143017, 0.0155845, 0.0178591, 0.0218623, 0.0288182, 0.0396736, 0.0622903, 0.0996153, 0.166443, 0.286106", \
            "0.0135242, 0.0142421, 0.0155245, 0.0177983, 0.0218017, 0.0287606, 0.0396668, 0.0622334, 0.0995592, 0.166385, 0.286046", \
            "0.0134348, 0.0141526, 0.0154349, 0.017707, 0.0217072, 0.0286657, 0.0396478, 0.0621395, 0.0994716, 0.166298, 0.28596", \
            "0.0133127, 0.014029, 0.015308, 0.0175734, 0.0215605, 0.0285087, 0.0396018, 0.0619795, 0.0993281, 0.166165, 0.285833", \
            "0.0131519, 0.0138628, 0.0151313, 0.0173769, 0.0213334, 0.0282516, 0.0394991, 0.061718, 0.0991051, 0.165968, 0.285657", \
            "0.012967, 0.0136628, 0.0149063, 0.017115, 0.0210239, 0.0279008, 0.0393593, 0.0613621, 0.0988089, 0.158566, 0.285449", \
            "0.0128647, 0.0135442, 0.0147614, 0.01693, 0.0207851, 0.0276107, 0.0393241, 0.061023, 0.098525, 0.159129, 0.285269", \
            "0.0129566, 0.0136195, 0.0148099, 0.016938, 0.0207372, 0.0275006, 0.039392, 0.0608263, 0.098361, 0.160374, 0.285203", \
            "0.0133899, 0.0140369, 0.0152011, 0.0172887, 0.0210305, 0.0277232, 0.0396216, 0.0597973, 0.0984662, 0.162366, 0.285382", \
            "0.0143927, 0.0150241, 0.0161625, 0.0182094, 0.0218922, 0.0285081, 0.0403286, 0.0614784, 0.0990641, 0.164784, 0.286022", \
            "0.0163609, 0.0169754, 0.0180868, 0.0200918, 0.0237125, 0.0302445, 0.0419665, 0.0630922, 0.100098, 0.167267, 0.287492" \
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
            "0.0240307, 0.0234572, 0.0224289, 0.0205783, 0.017218, 0.0110299, -0.00118303, -0.0208193, -0.0577923, -0.124225, -0.243723", \
            "0.0238833, 0.0233091, 0.0222801, 0.0204311, 0.0170735, 0.0108883, -0.00128234, -0.0209616, -0.057931, -0.124368, -0.243865", \
            "0.0236996, 0.0231245, 0.0220945, 0.0202437, 0.0168848, 0.0107049, -0.00140377, -0.0211469, -0.0581158, -0.124555, -0.244052", \
            "0.0234897, 0.0229141, 0.021881, 0.0200257, 0.0166615, 0.0104827, -0.0015372, -0.0213743, -0.0583366, -0.124773, -0.244269", \
            "0.0232886, 0.0227103, 0.0216722, 0.0198081, 0.0164305, 0.0102461, -0.00165433, -0.0216071, -0.0585569, -0.124991, -0.244484", \
            "0.0231241, 0.0225397, 0.021491, 0.0196093, 0.0162086, 0.0100109, -0.00172696, -0.0218317, -0.0587485, -0.13026, -0.244653", \
            "0.0230528, 0.022455, 0.0213853, 0.0194714, 0.0160324, 0.00981094, -0.00171367, -0.0220112, -0.0588758, -0.129711, -0.244725", \
            "0.0232691, 0.0226518, 0.0215513, 0.0195943, 0.0161019, 0.00983104, -0.00153616, -0.0220107, -0.0588249, -0.128662, -0.244603", \
            "0.0239053, 0.0232674, 0.0221338, 0.0201297, 0.0165754, 0.0102378, -0.00111604, -0.0225682, -0.0584621, -0.127016, -0.244173", \
            "0.0252013, 0.0245375, 0.023366, 0.0213086, 0.0176852, 0.0112674, -0.00015569, -0.0208351, -0.0575607, -0.124841, -0.243224", \
            "0.0275465, 0.0268516, 0.0256332, 0.0235123, 0.0198095, 0.0132987, 0.00178033, -0.0189153, -0.0561001, -0.122256, -0.241377" \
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
            "0.0874261, 0.0899827, 0.0943106, 0.101484, 0.113258, 0.132668, 0.165262, 0.222013, 0.321271, 0.498457, 0.815885", \
            "0.0895149, 0.0920711, 0.0963989, 0.103571, 0.115345, 0.134759, 0.16736, 0.224098, 0.323357, 0.500542, 0.817968", \
            "0.0930061, 0.0955615, 0.0998873, 0.107055, 0.118821, 0.138227, 0.170833, 0.227556, 0.326827, 0.504014, 0.821445", \
            "0.0988941, 0.101447, 0.105766, 0.112918, 0.124654, 0.144025, 0.176617, 0.233336, 0.332642, 0.509868, 0.827314", \
            "0.108653, 0.111192, 0.115485, 0.122591, 0.134254, 0.153543, 0.186098, 0.242886, 0.342271, 0.519547, 0.83704", \
            "0.123833, 0.126353, 0.130611, 0.137659, 0.149242, 0.168446, 0.20096, 0.257814, 0.357339, 0.534731, 0.852336", \
            "0.142349, 0.144989, 0.149423, 0.156704, 0.168565, 0.188023, 0.220579, 0.277457, 0.37708, 0.554627, 0.872336", \
            "0.161128, 0.163934, 0.168608, 0.176197, 0.188379, 0.208123, 0.241071, 0.298479, 0.398183, 0.575828, 0.893635", \
            "0.176598, 0.179675, 0.18475, 0.192867, 0.205647, 0.225913, 0.259094, 0.316379, 0.416662, 0.594745, 0.912601", \
            "0.182294, 0.185782, 0.191479, 0.200434, 0.214194, 0.235399, 0.269189, 0.326546, 0.426569, 0.604961, 0.92351", \
            "0.167175, 0.171192, 0.177745, 0.187951, 0.203263, 0.226046, 0.261045, 0.318882, 0.418749, 0.596885, 0.915645" \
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
            "0.109432, 0.111735, 0.115527, 0.121538, 0.130757, 0.144607, 0.165269, 0.198307, 0.251771, 0.344449, 0.509319", \
            "0.111749, 0.11405, 0.117844, 0.123857, 0.13308, 0.146939, 0.16764, 0.20062, 0.254088, 0.346777, 0.511629", \
            "0.115878, 0.118177, 0.121966, 0.127975, 0.137196, 0.151057, 0.171809, 0.204718, 0.258184, 0.350881, 0.515736", \
            "0.123249, 0.125544, 0.129326, 0.135324, 0.144532, 0.158387, 0.179192, 0.212013, 0.265491, 0.35819, 0.523059", \
            "0.136068, 0.138357, 0.142129, 0.14811, 0.157295, 0.171133, 0.191983, 0.224798, 0.278289, 0.370937, 0.535808", \
            "0.157942, 0.160222, 0.163976, 0.16993, 0.179082, 0.192898, 0.213783, 0.246636, 0.300163, 0.391871, 0.557722", \
            "0.195099, 0.197368, 0.201109, 0.207042, 0.216179, 0.230002, 0.250947, 0.283877, 0.337479, 0.429617, 0.595047", \
            "0.250282, 0.252814, 0.256947, 0.263404, 0.273157, 0.287635, 0.309108, 0.342422, 0.396232, 0.488776, 0.653847", \
            "0.324403, 0.327352, 0.332164, 0.339643, 0.350739, 0.366712, 0.389792, 0.424649, 0.479709, 0.572811, 0.737687", \
            "0.425983, 0.429396, 0.434983, 0.443712, 0.456682, 0.475053, 0.500543, 0.537507, 0.594089, 0.688407, 0.853956", \
            "0.569972, 0.573856, 0.580236, 0.590264, 0.605287, 0.626664, 0.655805, 0.696054, 0.755004, 0.850485, 1.01646" \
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
            "0.0246544, 0.0270065, 0.0311612, 0.0384831, 0.0515654, 0.0752856, 0.118489, 0.197415, 0.338353, 0.591703, 1.0463", \
            "0.0246569, 0.0270114, 0.0311628, 0.0384874, 0.051565, 0.0752851, 0.118488, 0.197417, 0.338346, 0.591708, 1.04631", \
            "0.0246557, 0.0270086, 0.0311616, 0.0384874, 0.0515669, 0.0752881, 0.118489, 0.197417, 0.338353, 0.591704, 1.04632", \
            "0.0246585, 0.0270127, 0.0311671, 0.0384958, 0.0515785, 0.0752994, 0.118495, 0.197414, 0.338346, 0.591715, 1.04631", \
            "0.0246737, 0.0270281, 0.0311935, 0.0385303, 0.0516217, 0.0753349, 0.118512, 0.19741, 0.338348, 0.591713, 1.04629", \
            "0.0250447, 0.0273915, 0.0315256, 0.038826, 0.0518568, 0.0754855, 0.118582, 0.197436, 0.338354, 0.591576, 1.04632", \
            "0.026965, 0.0293135, 0.0334394, 0.0407324, 0.0535472, 0.0767189, 0.119223, 0.197598, 0.338368, 0.591572, 1.04631", \
            "0.0295918, 0.0319347, 0.0360149, 0.0431279, 0.0557249, 0.078646, 0.120992, 0.198847, 0.338951, 0.591597, 1.04632", \
            "0.0335029, 0.0358718, 0.0399352, 0.0469113, 0.0591453, 0.0813423, 0.122619, 0.200026, 0.340124, 0.592603, 1.04645", \
            "0.0389238, 0.0414124, 0.0455832, 0.0525221, 0.0643847, 0.0856986, 0.125584, 0.201445, 0.34083, 0.593655, 1.04771", \
            "0.0457245, 0.0485363, 0.0531284, 0.0604077, 0.0721805, 0.0925747, 0.130659, 0.204326, 0.341949, 0.594154, 1.04876" \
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
            "0.0220311, 0.0235883, 0.0262273, 0.0305872, 0.0378185, 0.0499767, 0.0708378, 0.107914, 0.17461, 0.297461, 0.521392", \
            "0.0220287, 0.0235951, 0.0262274, 0.030588, 0.0378196, 0.0499743, 0.0708317, 0.107904, 0.174615, 0.297593, 0.521418", \
            "0.0220317, 0.0235956, 0.0262203, 0.0305892, 0.0378213, 0.0499762, 0.0708234, 0.107908, 0.174623, 0.297605, 0.521401", \
            "0.0220327, 0.0235978, 0.0262315, 0.0305962, 0.0378313, 0.0499848, 0.0708203, 0.107922, 0.174624, 0.297607, 0.521398", \
            "0.0220399, 0.0236074, 0.0262401, 0.0306188, 0.0378603, 0.0500136, 0.0708329, 0.107907, 0.174611, 0.297475, 0.521426", \
            "0.0220712, 0.0236411, 0.0262877, 0.0306804, 0.0379382, 0.0500918, 0.070886, 0.107943, 0.174626, 0.297406, 0.52147", \
            "0.0224653, 0.0240443, 0.0266965, 0.0310711, 0.0382933, 0.0503951, 0.0711021, 0.108083, 0.174679, 0.297406, 0.521428", \
            "0.0261766, 0.0277768, 0.0304029, 0.0346543, 0.0415786, 0.0531046, 0.0730658, 0.109244, 0.175237, 0.297574, 0.521503", \
            "0.0315969, 0.0334221, 0.036368, 0.0409086, 0.0478964, 0.0591415, 0.0784991, 0.11373, 0.1783, 0.298933, 0.521746", \
            "0.0381056, 0.0402405, 0.0436983, 0.0489735, 0.0566996, 0.0681135, 0.0866528, 0.120234, 0.183113, 0.30219, 0.523463", \
            "0.0455114, 0.0479817, 0.0519928, 0.0581639, 0.0671628, 0.079811, 0.0983888, 0.130242, 0.19009, 0.306134, 0.525859" \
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
        rise_power (ostrack_pwr_11x11) {
          index_1 ( \
            "0.01, 0.0165, 0.0272, 0.045, 0.0742, 0.122, 0.202, 0.334, 0.551, 0.909, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000894, 0.0016, 0.00286, 0.00511, 0.00913, 0.0163, 0.0292, 0.0521, 0.0932, 0.167" \
          );
          values ( \
            "0.0275393, 0.0282153, 0.0294288, 0.0315987, 0.0354788, 0.042396, 0.0544867, 0.0765906, 0.114713, 0.182101, 0.290604", \
            "0.0275045, 0.0281805, 0.0293939, 0.0315637, 0.035444, 0.0423623, 0.0544653, 0.0765564, 0.114683, 0.182071, 0.290667", \
            "0.0274516, 0.0281275, 0.0293409, 0.0315108, 0.0353913, 0.0423108, 0.0544306, 0.0764973, 0.114625, 0.18202, 0.290768", \
            "0.0273728, 0.0280486, 0.029262, 0.0314319, 0.035312, 0.0422315, 0.0543706, 0.0763906, 0.11452, 0.181923, 0.290922", \
            "0.0272671, 0.0279429, 0.0291558, 0.0313256, 0.0352035, 0.0421167, 0.0542677, 0.0732977, 0.114321, 0.181743, 0.291158", \
            "0.0271391, 0.027813, 0.0290224, 0.0311837, 0.0350452, 0.0419265, 0.0540578, 0.0737368, 0.113952, 0.181407, 0.291503", \
            "0.0271066, 0.0277679, 0.028955, 0.0310787, 0.0348799, 0.0416747, 0.0537326, 0.0741632, 0.113396, 0.180893, 0.292104", \
            "0.0273035, 0.0279487, 0.0291083, 0.0311866, 0.0349161, 0.0416077, 0.0535569, 0.0746335, 0.112931, 0.180421, 0.293466", \
            "0.0278935, 0.0285216, 0.0296523, 0.0316828, 0.0353365, 0.0419159, 0.0537224, 0.0749752, 0.109243, 0.180184, 0.295871", \
            "0.0291492, 0.0297581, 0.0308568, 0.0328359, 0.0364095, 0.0428697, 0.0545126, 0.0756071, 0.112895, 0.180436, 0.298816", \
            "0.0314996, 0.0320844, 0.0331445, 0.0350641, 0.0385494, 0.0448811, 0.056346, 0.0772148, 0.114508, 0.180463, 0.301462" \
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
            "0.0388198, 0.0381871, 0.0370624, 0.0350727, 0.0315481, 0.0252665, 0.0138477, -0.00467496, -0.0410768, -0.107159, -0.235112", \
            "0.0387498, 0.0381193, 0.0369938, 0.0350043, 0.0314817, 0.0252032, 0.0138004, -0.00476677, -0.0411653, -0.107246, -0.235095", \
            "0.0386602, 0.0380283, 0.0369037, 0.0349136, 0.0313922, 0.0251176, 0.0137371, -0.00489617, -0.0412925, -0.10737, -0.235055", \
            "0.038554, 0.0379221, 0.0367968, 0.0348085, 0.031287, 0.0250162, 0.013663, -0.00508127, -0.0414744, -0.107546, -0.234972", \
            "0.0384551, 0.0378227, 0.0366981, 0.0347092, 0.0311881, 0.0249181, 0.0135958, -0.00900146, -0.0416975, -0.107759, -0.234788", \
            "0.0384086, 0.0377767, 0.0366515, 0.0346617, 0.0311381, 0.0248638, 0.0135677, -0.0085163, -0.0419602, -0.107999, -0.234451", \
            "0.0384742, 0.0378404, 0.0367118, 0.0347143, 0.031176, 0.0248802, 0.0135917, -0.00785062, -0.0422657, -0.108262, -0.233863", \
            "0.0388473, 0.0382023, 0.0370542, 0.0350255, 0.0314377, 0.0250748, 0.0137402, -0.00709082, -0.0425445, -0.108483, -0.232774", \
            "0.0399781, 0.0393051, 0.0381128, 0.0360151, 0.0323305, 0.0258423, 0.0143778, -0.00624128, -0.0457956, -0.10841, -0.230875", \
            "0.0419565, 0.0412432, 0.0399853, 0.0377898, 0.0339715, 0.0273177, 0.0156671, -0.00508139, -0.0420482, -0.107768, -0.228301", \
            "0.0452214, 0.0444599, 0.0431212, 0.0407986, 0.0368009, 0.0299258, 0.0180284, -0.00297792, -0.0399408, -0.107087, -0.225515" \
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
            "0.123467, 0.125101, 0.127907, 0.132599, 0.140268, 0.152575, 0.172203, 0.204292, 0.25765, 0.350598, 0.515675", \
            "0.125627, 0.127261, 0.130067, 0.134759, 0.142428, 0.154735, 0.174364, 0.20644, 0.259805, 0.352752, 0.517829", \
            "0.129212, 0.130846, 0.133652, 0.138344, 0.146012, 0.158318, 0.177946, 0.209993, 0.26336, 0.356314, 0.521394", \
            "0.135211, 0.136845, 0.13965, 0.144342, 0.152009, 0.164312, 0.18393, 0.215934, 0.269304, 0.362272, 0.527364", \
            "0.145121, 0.146755, 0.14956, 0.15425, 0.161913, 0.174202, 0.19379, 0.225795, 0.279119, 0.372094, 0.537213", \
            "0.161439, 0.163071, 0.16587, 0.170549, 0.178189, 0.190431, 0.209942, 0.241858, 0.295162, 0.388166, 0.55336", \
            "0.18756, 0.189191, 0.191985, 0.19665, 0.204257, 0.21644, 0.235861, 0.267677, 0.320927, 0.413972, 0.579291", \
            "0.219125, 0.220877, 0.223868, 0.228832, 0.236846, 0.249517, 0.269433, 0.301641, 0.354968, 0.447984, 0.613372", \
            "0.251327, 0.253257, 0.25654, 0.261953, 0.270603, 0.284069, 0.304822, 0.337729, 0.391618, 0.485138, 0.650523", \
            "0.27834, 0.280516, 0.284215, 0.290293, 0.299918, 0.314643, 0.336783, 0.370915, 0.425469, 0.518967, 0.684791", \
            "0.289684, 0.292138, 0.296325, 0.303234, 0.314186, 0.330775, 0.355081, 0.391256, 0.447163, 0.54096, 0.706461" \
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
            "0.160432, 0.16206, 0.164837, 0.16942, 0.176717, 0.187862, 0.204235, 0.228354, 0.263573, 0.317954, 0.405631", \
            "0.162992, 0.164621, 0.167397, 0.171982, 0.17928, 0.190432, 0.206821, 0.230915, 0.26614, 0.320525, 0.408256", \
            "0.167372, 0.168999, 0.171775, 0.176359, 0.183657, 0.194811, 0.211216, 0.23527, 0.270498, 0.324886, 0.412699", \
            "0.174917, 0.176543, 0.179317, 0.183896, 0.191191, 0.202341, 0.218756, 0.242746, 0.277977, 0.33237, 0.420314", \
            "0.18773, 0.189355, 0.192126, 0.196703, 0.203989, 0.21513, 0.231543, 0.255414, 0.290765, 0.345162, 0.433294", \
            "0.209388, 0.211012, 0.213781, 0.218354, 0.225633, 0.236757, 0.253153, 0.277117, 0.312375, 0.366786, 0.455159", \
            "0.246599, 0.24822, 0.250985, 0.255548, 0.262809, 0.273902, 0.290261, 0.314248, 0.349481, 0.403921, 0.492584", \
            "0.308637, 0.310252, 0.313005, 0.31755, 0.324784, 0.335846, 0.352181, 0.376183, 0.411468, 0.465983, 0.554938", \
            "0.400195, 0.402005, 0.405084, 0.410149, 0.418154, 0.430244, 0.447734, 0.472811, 0.508848, 0.563855, 0.653169", \
            "0.523929, 0.526002, 0.529534, 0.535358, 0.544603, 0.558612, 0.578756, 0.606895, 0.645945, 0.703496, 0.794479", \
            "0.694047, 0.696407, 0.700431, 0.707081, 0.717678, 0.733854, 0.757318, 0.789966, 0.833706, 0.895232, 0.989028" \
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
            "0.0300956, 0.0314411, 0.0337974, 0.0378637, 0.0448523, 0.0569415, 0.0782669, 0.117187, 0.18794, 0.317502, 0.552177", \
            "0.0300892, 0.0314403, 0.0337944, 0.037863, 0.0448523, 0.0569401, 0.0782667, 0.117184, 0.187931, 0.317498, 0.552179", \
            "0.0300959, 0.0314424, 0.0337956, 0.0378643, 0.044852, 0.0569436, 0.078268, 0.117192, 0.187936, 0.317503, 0.552178", \
            "0.030096, 0.0314419, 0.0337951, 0.0378647, 0.0448527, 0.056946, 0.0782717, 0.117198, 0.187942, 0.317499, 0.552178", \
            "0.0300959, 0.0314413, 0.0337979, 0.0378647, 0.0448502, 0.0569521, 0.0782851, 0.11716, 0.187948, 0.317503, 0.552178", \
            "0.0301028, 0.0314495, 0.0338088, 0.037882, 0.0448808, 0.0569934, 0.0783387, 0.117208, 0.187964, 0.317505, 0.552179", \
            "0.030807, 0.0321302, 0.0344667, 0.0384949, 0.045433, 0.0574704, 0.0787089, 0.117444, 0.188083, 0.317536, 0.552182", \
            "0.0340498, 0.0354147, 0.037788, 0.0418371, 0.0487382, 0.0605807, 0.0813876, 0.119308, 0.189026, 0.317785, 0.552207", \
            "0.0386848, 0.0401102, 0.04257, 0.0467118, 0.0536393, 0.0653139, 0.0856227, 0.122796, 0.191641, 0.319353, 0.552834", \
            "0.0449809, 0.0465474, 0.049223, 0.0536334, 0.0607915, 0.0724452, 0.0921951, 0.128072, 0.195012, 0.321371, 0.554218", \
            "0.0527623, 0.0545607, 0.0576061, 0.0625768, 0.0704104, 0.0825441, 0.102015, 0.136395, 0.20078, 0.324328, 0.555557" \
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
            "0.0307663, 0.031861, 0.0337132, 0.0367607, 0.0416328, 0.0492847, 0.0614077, 0.0815582, 0.115533, 0.175972, 0.286852", \
            "0.030772, 0.0318645, 0.0337156, 0.0367586, 0.0416338, 0.0492878, 0.0614054, 0.0815604, 0.115537, 0.175972, 0.286845", \
            "0.0307751, 0.0318623, 0.0337154, 0.0367608, 0.0416338, 0.0492885, 0.0614065, 0.0815354, 0.115531, 0.175961, 0.286833", \
            "0.0307733, 0.0318643, 0.0337157, 0.0367608, 0.0416362, 0.0492896, 0.0614095, 0.0815597, 0.11552, 0.175969, 0.286809", \
            "0.0307718, 0.0318634, 0.0337158, 0.0367601, 0.0416367, 0.0492936, 0.0614198, 0.0814632, 0.115543, 0.175959, 0.286785", \
            "0.0307772, 0.0318642, 0.0337155, 0.0367653, 0.0416469, 0.0493096, 0.0614491, 0.0814912, 0.115567, 0.175975, 0.286768", \
            "0.0307846, 0.0318748, 0.0337316, 0.0367917, 0.0416874, 0.0493771, 0.0615379, 0.0815798, 0.115627, 0.176015, 0.286749", \
            "0.0312918, 0.0323889, 0.0342447, 0.0373102, 0.0422085, 0.0498965, 0.062021, 0.08198, 0.115914, 0.176172, 0.286793", \
            "0.0371026, 0.0382531, 0.040205, 0.0433787, 0.0483518, 0.0559055, 0.0674713, 0.0863054, 0.11877, 0.177849, 0.287554", \
            "0.0451981, 0.0465215, 0.0487581, 0.0524145, 0.058129, 0.0665986, 0.0787966, 0.0973978, 0.128505, 0.185378, 0.292076", \
            "0.0550284, 0.0565396, 0.0591076, 0.0633193, 0.0699426, 0.0798365, 0.0937855, 0.113388, 0.143515, 0.197421, 0.300592" \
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
