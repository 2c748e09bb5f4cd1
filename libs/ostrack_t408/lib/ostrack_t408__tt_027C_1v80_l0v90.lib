/* ostrack.libchar inputs (sha256; `python -m ostrack.libchar check` recomputes them):
 * library ostrack_t408 corner tt_027C_1v80_l0v90 format 1 n_index 9
 * tool char.py 87df15ce7e84c39bc92cd26aa6d96eb37aada9638a10e9100be5705e918c2aad
 * tool pdk d48df3a7568d854fc55435a1f9ec4350e747614d2a243bb877e91f20e39931d2
 * tool spice.py bc3e2ec33ed5c63c897ddf628044e5a4d960f7d99f3d5b62bc80ef58d87c74ee
 * cell ostrack_t408__lsdcvs_1 spec c93b487aff8a6ccfa01e3c54989893f27ce7edc1e9fdec344b6be22b242ead00 pex fea99e07de66d6ac2d7a2f3d7ccbfd0d526ff88591993361c101dc84c2a4d4cd
 * all d773d7f6a24cd6b6070ec14c86343165b1559e9f617ed281edf38e5b96431925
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
  cell ("ostrack_t408__lsdcvs_1") {
    area : 86.3328;
    cell_leakage_power : 0.0405037;
    is_level_shifter : true;
    level_shifter_type : "LH";
    leakage_power () {
      value : 0.0314784;
      when : "!A";
    }
    leakage_power () {
      value : 0.049529;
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
      capacitance : 0.0157184;
      rise_capacitance : 0.0162652;
      fall_capacitance : 0.0151717;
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
            "0.0867298, 0.0873764, 0.0885234, 0.0905503, 0.0941203, 0.100404, 0.111519, 0.131318, 0.166657", \
            "0.0868352, 0.0874819, 0.0886275, 0.0906555, 0.0942257, 0.100507, 0.111622, 0.131417, 0.166752", \
            "0.0868433, 0.087491, 0.0886361, 0.0906649, 0.0942359, 0.100519, 0.111635, 0.131432, 0.166765", \
            "0.0862166, 0.0868651, 0.088013, 0.0900448, 0.0936224, 0.0999195, 0.111053, 0.130867, 0.166214", \
            "0.084317, 0.0849661, 0.0861147, 0.088148, 0.0917341, 0.0980537, 0.109228, 0.129088, 0.164471", \
            "0.0816872, 0.0823293, 0.0834719, 0.085499, 0.0890872, 0.095422, 0.106632, 0.126542, 0.161974", \
            "0.0794496, 0.080079, 0.0812036, 0.0832115, 0.0867859, 0.0931069, 0.104321, 0.124248, 0.15971", \
            "0.0786157, 0.0792329, 0.0803322, 0.0823036, 0.0858345, 0.0921246, 0.103305, 0.123215, 0.158651", \
            "0.0808797, 0.0814674, 0.0825293, 0.084446, 0.0879002, 0.0940984, 0.105188, 0.125014, 0.160408" \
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
            "0.111668, 0.110781, 0.109257, 0.106657, 0.102261, 0.094877, 0.0824231, 0.0611536, 0.024353", \
            "0.111404, 0.11052, 0.108994, 0.106395, 0.101999, 0.0946158, 0.0821618, 0.0608933, 0.0240929", \
            "0.110973, 0.110088, 0.10856, 0.105963, 0.10157, 0.0941825, 0.0817335, 0.0604635, 0.0236624", \
            "0.110375, 0.10948, 0.107953, 0.105363, 0.100961, 0.0935836, 0.0811179, 0.0598593, 0.0230611", \
            "0.109686, 0.1088, 0.107268, 0.10467, 0.100263, 0.0928909, 0.0804235, 0.059168, 0.022363", \
            "0.109023, 0.108138, 0.106609, 0.104011, 0.0996127, 0.0922288, 0.0797714, 0.0584976, 0.0216963", \
            "0.108575, 0.107691, 0.106165, 0.103563, 0.0991668, 0.0917802, 0.0793219, 0.0580511, 0.0212472", \
            "0.108262, 0.107377, 0.105852, 0.103249, 0.0988528, 0.0914673, 0.0790085, 0.0577365, 0.020931", \
            "0.108293, 0.107406, 0.105882, 0.10328, 0.0988846, 0.0914968, 0.0790386, 0.0577683, 0.020965" \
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
            "0.108257, 0.113419, 0.121875, 0.135627, 0.158247, 0.196455, 0.262949, 0.38052, 0.589607", \
            "0.112173, 0.117337, 0.125794, 0.139554, 0.162177, 0.2004, 0.266895, 0.384485, 0.593532", \
            "0.121828, 0.126991, 0.135448, 0.149208, 0.171848, 0.21007, 0.276562, 0.394222, 0.603291", \
            "0.145082, 0.150245, 0.158702, 0.172455, 0.195087, 0.233315, 0.299825, 0.417504, 0.626406", \
            "0.200417, 0.205565, 0.213994, 0.2277, 0.250283, 0.288476, 0.354977, 0.472715, 0.681716", \
            "0.331896, 0.33709, 0.345575, 0.359315, 0.381886, 0.420074, 0.486608, 0.604303, 0.813334", \
            "0.606645, 0.613734, 0.624807, 0.641377, 0.666306, 0.705698, 0.772482, 0.890201, 1.0992", \
            "1.13995, 1.15084, 1.16762, 1.19234, 1.22742, 1.27599, 1.34722, 1.46585, 1.67525", \
            "2.17166, 2.18829, 2.21429, 2.25318, 2.30845, 2.38362, 2.48318, 2.61842, 2.83095" \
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
            "10.8014, 10.8375, 10.8954, 10.9847, 11.1161, 11.302, 11.5567, 11.8977, 12.3455", \
            "10.7818, 10.8182, 10.8758, 10.9651, 11.0966, 11.2824, 11.5373, 11.8784, 12.3261", \
            "10.7541, 10.7905, 10.848, 10.9375, 11.0691, 11.2546, 11.51, 11.8508, 12.2987", \
            "10.7251, 10.7604, 10.8181, 10.9082, 11.039, 11.2255, 11.4793, 11.8213, 12.2694", \
            "10.7182, 10.7543, 10.8112, 10.9006, 11.0311, 11.2182, 11.472, 11.8143, 12.2619", \
            "10.7885, 10.8248, 10.8821, 10.9715, 11.1028, 11.2889, 11.5436, 11.884, 12.3323", \
            "11.0612, 11.0972, 11.155, 11.244, 11.3754, 11.5613, 11.816, 12.1569, 12.6047", \
            "11.7888, 11.8248, 11.8827, 11.9717, 12.1031, 12.2889, 12.5437, 12.8846, 13.3323", \
            "13.6014, 13.6375, 13.6952, 13.7843, 13.9156, 14.1015, 14.3562, 14.6972, 15.1448" \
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
            "0.0364861, 0.0412576, 0.0498536, 0.0653297, 0.0934909, 0.145442, 0.240045, 0.410353, 0.714177", \
            "0.0364611, 0.0413314, 0.0498512, 0.0653253, 0.093511, 0.145435, 0.240041, 0.410487, 0.714182", \
            "0.0365241, 0.0413485, 0.0498827, 0.0653405, 0.0935873, 0.145396, 0.24012, 0.410431, 0.714036", \
            "0.0365372, 0.0413272, 0.0499026, 0.0653548, 0.0935974, 0.145456, 0.2401, 0.410338, 0.714074", \
            "0.0364742, 0.0413602, 0.0498775, 0.0653413, 0.0935972, 0.145419, 0.240017, 0.410363, 0.713534", \
            "0.0377109, 0.0423915, 0.0507644, 0.0659316, 0.0938266, 0.14552, 0.239956, 0.410137, 0.713681", \
            "0.0522129, 0.0570942, 0.0647967, 0.0781201, 0.102525, 0.150123, 0.241418, 0.409867, 0.713326", \
            "0.0802597, 0.0870276, 0.0972599, 0.112578, 0.136159, 0.176465, 0.256209, 0.415217, 0.714448", \
            "0.128548, 0.139075, 0.154886, 0.179303, 0.211945, 0.258129, 0.328027, 0.459817, 0.731048" \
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
            "0.509793, 0.532433, 0.568048, 0.623076, 0.703565, 0.814362, 0.961666, 1.15318, 1.40519", \
            "0.510512, 0.531974, 0.568017, 0.623047, 0.703351, 0.814405, 0.961545, 1.15322, 1.40521", \
            "0.509945, 0.53238, 0.56805, 0.623175, 0.70356, 0.814394, 0.961608, 1.15312, 1.40519", \
            "0.510503, 0.532436, 0.568154, 0.62293, 0.703436, 0.814494, 0.961626, 1.15319, 1.40521", \
            "0.510476, 0.532265, 0.568019, 0.623148, 0.703298, 0.814424, 0.961548, 1.15322, 1.40522", \
            "0.510274, 0.532254, 0.567956, 0.622894, 0.703307, 0.814206, 0.961518, 1.15312, 1.40519", \
            "0.510204, 0.53229, 0.56775, 0.623047, 0.70338, 0.814313, 0.961738, 1.15301, 1.40521", \
            "0.510421, 0.532398, 0.568028, 0.623202, 0.703543, 0.814407, 0.961444, 1.15323, 1.40521", \
            "0.510452, 0.532198, 0.567621, 0.623237, 0.70346, 0.814446, 0.961467, 1.15322, 1.4052" \
          );
        }
      }
    }
  }
}
