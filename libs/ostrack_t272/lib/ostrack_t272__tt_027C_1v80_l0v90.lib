/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t272 corner tt_027C_1v80_l0v90 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t272__lsdcvs_1 spec 2cc54d66d57eeabe58d1f82c3dd21955a00a224c12fdae768bdcb1604e1838d5 pex 3daf1611e7d3cc2b0ffff2bace5310337f24c3f897d26bc359511d6308aaf4a1
 * all 6f79b2bf0c50158eff4e5cfee0a78ac08a745bbfb028708135ddc422a2a8577a
 */
/* ostrack NLDM library, characterised with ngspice by ostrack.char
 * corner tt_027C_1v80_l0v90: models combined/sky130.lib.spice section tt, 27 C, VPWR 1.8 V, VDDL 0.9 V
 * slew index (ns, 20-80 %, input ramp linear): 0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5
 * load index (pF): 0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05
 * grids: 1.8 V = kit hd tt_025C_1v80 grid; sub-threshold = 5 ns..5 us x corner time scale
 *   (reference-inverter speed vs tt_027C_0v40, half-decade steps), loads 0.5..50 fF.
 * delay 50 % -> 50 %; transition 20 % -> 80 %; slew_derate 1.0 (kit hd convention)
 * units: time ns, cap pF, leakage nW, internal energy pJ (= V x pF).
 * internal_power = supply energy over the edge window - leakage - C_load*V^2/2 (kit split);
 * input capacitance = input-source charge during the input ramp / swing (middle slew, smallest load).
 * options gmin=1e-15 abstol=1e-15 reltol=1e-6 method=gear; max step = window/500; settled = within 0.5 % of VDD of the rail or flat over the last half window.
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
  default_max_transition : 5;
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
  cell ("ostrack_t272__lsdcvs_1") {
    area : 57.5552;
    cell_leakage_power : 0.0404989;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0314721;
      when : "!A";
    }
    leakage_power () {
      value : 0.0495258;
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
      capacitance : 0.0129628;
      rise_capacitance : 0.0135868;
      fall_capacitance : 0.0123388;
      max_transition : 5;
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
      max_transition : 5;
      internal_power () {
        related_pin : "A";
        rise_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.0859731, 0.0866226, 0.0877725, 0.089805, 0.0933806, 0.0996681, 0.110788, 0.130584, 0.165923", \
            "0.0860884, 0.0867383, 0.0878874, 0.0899199, 0.0934936, 0.0997787, 0.110895, 0.130691, 0.166024", \
            "0.0861113, 0.0867611, 0.0879093, 0.0899419, 0.0935158, 0.0998011, 0.110918, 0.130712, 0.166045", \
            "0.0854717, 0.0861236, 0.0872743, 0.0893087, 0.092889, 0.0991874, 0.110322, 0.130135, 0.165483", \
            "0.0835935, 0.0842458, 0.0853981, 0.0874365, 0.0910245, 0.0973474, 0.108523, 0.128383, 0.163769", \
            "0.0810591, 0.081702, 0.0828464, 0.0848774, 0.0884658, 0.0948021, 0.106012, 0.125923, 0.161358", \
            "0.0789376, 0.0795669, 0.080692, 0.0826961, 0.0862715, 0.0925909, 0.103803, 0.123734, 0.159196", \
            "0.0782262, 0.078838, 0.0799353, 0.0819018, 0.0854288, 0.0917165, 0.102894, 0.122805, 0.158239", \
            "0.0806054, 0.0811852, 0.0822388, 0.0841476, 0.0875948, 0.0937862, 0.10487, 0.124693, 0.160083" \
          );
        }
        fall_power (ostrack_pwr_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.110332, 0.109427, 0.10788, 0.105252, 0.100827, 0.0934208, 0.0809508, 0.0596759, 0.0228774", \
            "0.110064, 0.109162, 0.107612, 0.104983, 0.100561, 0.0931536, 0.0806862, 0.0594122, 0.0226144", \
            "0.109628, 0.108727, 0.107176, 0.104551, 0.100124, 0.092721, 0.0802528, 0.0589719, 0.0221804", \
            "0.109029, 0.108128, 0.106578, 0.103953, 0.0995177, 0.0921111, 0.0796392, 0.0583681, 0.0215779", \
            "0.108333, 0.107427, 0.105882, 0.103251, 0.0988282, 0.0914221, 0.0789518, 0.0576767, 0.0208738", \
            "0.107668, 0.106762, 0.105214, 0.102586, 0.098162, 0.0907495, 0.078278, 0.0570043, 0.0202011", \
            "0.107221, 0.106316, 0.104767, 0.102139, 0.097711, 0.0903033, 0.0778305, 0.0565518, 0.0197524", \
            "0.106892, 0.105985, 0.104438, 0.101807, 0.0973839, 0.0899758, 0.077502, 0.056224, 0.0194238", \
            "0.106989, 0.106085, 0.104538, 0.101907, 0.0974828, 0.0900729, 0.0776013, 0.0563233, 0.019523" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ostrack_del_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.10379, 0.109308, 0.11815, 0.13226, 0.155134, 0.193448, 0.259927, 0.377364, 0.586058", \
            "0.107749, 0.113273, 0.122116, 0.136229, 0.159106, 0.197434, 0.263916, 0.381362, 0.590075", \
            "0.117505, 0.123026, 0.131872, 0.14599, 0.168875, 0.207198, 0.273689, 0.391172, 0.599816", \
            "0.140878, 0.146402, 0.155251, 0.169361, 0.192237, 0.23056, 0.297053, 0.414548, 0.623125", \
            "0.196352, 0.20186, 0.210682, 0.224746, 0.247561, 0.285847, 0.352328, 0.469843, 0.678432", \
            "0.328027, 0.333585, 0.342481, 0.356577, 0.37937, 0.417636, 0.484079, 0.601668, 0.810321", \
            "0.60154, 0.609334, 0.621252, 0.638661, 0.664191, 0.703821, 0.770585, 0.888098, 1.09681", \
            "1.13207, 1.14395, 1.16201, 1.18819, 1.22457, 1.27415, 1.34578, 1.46429, 1.67333", \
            "2.1589, 2.17697, 2.20469, 2.24565, 2.30296, 2.37982, 2.48069, 2.61657, 2.8289" \
          );
        }
        cell_fall (ostrack_del_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "10.6452, 10.6835, 10.7443, 10.8367, 10.9713, 11.1598, 11.4161, 11.7574, 12.2043", \
            "10.6256, 10.6642, 10.7248, 10.8172, 10.9519, 11.1403, 11.3967, 11.738, 12.1851", \
            "10.5982, 10.6368, 10.6974, 10.7901, 10.9242, 11.1131, 11.3696, 11.7103, 12.1578", \
            "10.5698, 10.6082, 10.669, 10.7616, 10.8951, 11.0836, 11.3399, 11.6815, 12.1292", \
            "10.5629, 10.601, 10.6623, 10.7544, 10.8889, 11.0777, 11.3341, 11.6753, 12.122", \
            "10.6349, 10.6731, 10.7338, 10.8263, 10.9609, 11.149, 11.4052, 11.7467, 12.1935", \
            "10.9087, 10.9469, 11.0076, 11.1, 11.2345, 11.4228, 11.6791, 12.0204, 12.4673", \
            "11.6378, 11.6761, 11.7369, 11.8292, 11.9637, 12.1521, 12.4083, 12.7496, 13.1965", \
            "13.4523, 13.4906, 13.5514, 13.6436, 13.7781, 13.9665, 14.2227, 14.564, 15.0109" \
          );
        }
        rise_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.0329582, 0.0378336, 0.0463761, 0.0615903, 0.089561, 0.141007, 0.234881, 0.404454, 0.706584", \
            "0.0329993, 0.0378541, 0.0463938, 0.0616031, 0.0895912, 0.141011, 0.234959, 0.404548, 0.706614", \
            "0.032974, 0.0378787, 0.0464206, 0.06167, 0.0895628, 0.141016, 0.234829, 0.40452, 0.706304", \
            "0.0330225, 0.0378845, 0.0464289, 0.0616891, 0.0895511, 0.14101, 0.234821, 0.404501, 0.706389", \
            "0.0329696, 0.0379021, 0.0464289, 0.061702, 0.0895346, 0.140984, 0.234788, 0.404405, 0.706177", \
            "0.0343722, 0.039023, 0.0473011, 0.0622601, 0.0898533, 0.14102, 0.234882, 0.40426, 0.705883", \
            "0.0487125, 0.0537389, 0.0618724, 0.0750693, 0.0991755, 0.145981, 0.236544, 0.404336, 0.705935", \
            "0.0752689, 0.0826271, 0.0935539, 0.10951, 0.133355, 0.173307, 0.251653, 0.40961, 0.706917", \
            "0.120352, 0.1317, 0.148879, 0.174385, 0.208245, 0.255083, 0.32467, 0.454976, 0.723945" \
          );
        }
        fall_transition (ostrack_del_9x9) {
          index_1 ( \
            "0.005, 0.0119, 0.0281, 0.0667, 0.158, 0.375, 0.889, 2.11, 5" \
          );
          index_2 ( \
            "0.0005, 0.000889, 0.00158, 0.00281, 0.005, 0.00889, 0.0158, 0.0281, 0.05" \
          );
          values ( \
            "0.489623, 0.512145, 0.550021, 0.607101, 0.689416, 0.801868, 0.949833, 1.14171, 1.39301", \
            "0.489521, 0.512809, 0.550082, 0.607103, 0.689119, 0.80195, 0.950076, 1.14148, 1.393", \
            "0.489637, 0.512128, 0.550003, 0.606958, 0.689358, 0.801911, 0.950117, 1.14172, 1.39302", \
            "0.48962, 0.512266, 0.54944, 0.606852, 0.689297, 0.801712, 0.949976, 1.14153, 1.393", \
            "0.489427, 0.512397, 0.550078, 0.606589, 0.689061, 0.801957, 0.950057, 1.14154, 1.39295", \
            "0.489638, 0.512819, 0.550078, 0.606932, 0.689225, 0.801974, 0.950135, 1.14152, 1.39285", \
            "0.489604, 0.512748, 0.550065, 0.6069, 0.689356, 0.801972, 0.950119, 1.14153, 1.39298", \
            "0.489425, 0.512519, 0.550037, 0.606726, 0.689402, 0.801943, 0.949987, 1.1416, 1.39304", \
            "0.48964, 0.512043, 0.549837, 0.606972, 0.689345, 0.80162, 0.95002, 1.1417, 1.39304" \
          );
        }
      }
    }
  }
}
