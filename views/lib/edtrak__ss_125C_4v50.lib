/* edtrak__ss_125C_4v50, written by edtrak/characterise.py from ngspice runs of the netlists that signoff extract writes */
library (edtrak__ss_125C_4v50) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3.2;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 4.5;
  operating_conditions (ss_125C_4v50) {
    process : 1;
    temperature : 125;
    voltage : 4.5;
  }
  default_operating_conditions : ss_125C_4v50;
  voltage_map (VPWR, 4.5);
  voltage_map (VPB, 4.5);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (table_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1");
  }
  power_lut_template (table_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.01, 0.03, 0.07, 0.15, 0.3, 0.6, 1");
  }
  cell (edtrak__inv_1) {
    area : 6.3936;
    cell_leakage_power : 0.5191;
    leakage_power () {
      when : "!A";
      value : 0.98637;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.051828;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0045463;
      rise_capacitance : 0.0045468;
      fall_capacitance : 0.0045459;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.05192, 0.069004, 0.10267, 0.16854, 0.29062, 0.53357, 0.857", \
            "0.064762, 0.084633, 0.11685, 0.18191, 0.30362, 0.54641, 0.86981", \
            "0.083135, 0.10726, 0.1472, 0.21222, 0.33226, 0.57372, 0.89649", \
            "0.112, 0.14324, 0.19271, 0.27244, 0.39484, 0.63264, 0.95309", \
            "0.15634, 0.19787, 0.26294, 0.36367, 0.51395, 0.7601, 1.0745", \
            "0.22687, 0.28206, 0.36877, 0.50209, 0.69424, 0.99705, 1.3349", \
            "0.34363, 0.41666, 0.53206, 0.70995, 0.96495, 1.3548, 1.7736" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.039904, 0.062498, 0.11149, 0.20931, 0.39287, 0.76001, 1.2496", \
            "0.053339, 0.071582, 0.11415, 0.20953, 0.39298, 0.76008, 1.2496", \
            "0.073489, 0.096455, 0.13368, 0.21795, 0.39344, 0.76045, 1.2497", \
            "0.10922, 0.1347, 0.17928, 0.25706, 0.41385, 0.76129, 1.2499", \
            "0.17212, 0.20564, 0.25876, 0.34666, 0.49416, 0.80441, 1.2597", \
            "0.28046, 0.32669, 0.39883, 0.50722, 0.67145, 0.96682, 1.3709", \
            "0.47756, 0.53666, 0.63559, 0.7843, 0.99208, 1.3207, 1.72" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.048665, 0.064295, 0.094645, 0.15387, 0.26363, 0.4822, 0.77325", \
            "0.056272, 0.075482, 0.10587, 0.16455, 0.27408, 0.49251, 0.78353", \
            "0.063198, 0.08779, 0.12704, 0.18898, 0.29708, 0.51452, 0.805", \
            "0.067967, 0.099947, 0.15074, 0.2302, 0.34807, 0.56216, 0.8506", \
            "0.065532, 0.10713, 0.17324, 0.27666, 0.42772, 0.66657, 0.94954", \
            "0.0451, 0.09894, 0.18494, 0.31967, 0.51675, 0.82277, 1.1551", \
            "-0.01741, 0.05273, 0.16453, 0.34041, 0.598, 0.9979, 1.4247" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.031853, 0.049661, 0.089403, 0.16867, 0.31739, 0.61492, 1.0117", \
            "0.045691, 0.060007, 0.093182, 0.16892, 0.3176, 0.61506, 1.0118", \
            "0.067525, 0.085909, 0.11708, 0.1809, 0.31908, 0.61573, 1.0122", \
            "0.10759, 0.13085, 0.1677, 0.23108, 0.34802, 0.61963, 1.0125", \
            "0.17716, 0.20953, 0.25833, 0.33252, 0.45119, 0.68277, 1.0339", \
            "0.29955, 0.34533, 0.41408, 0.51423, 0.65385, 0.89048, 1.1883", \
            "0.52023, 0.58308, 0.68107, 0.82263, 1.0131, 1.296, 1.616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.075589, 0.076672, 0.078313, 0.080002, 0.081173, 0.081929, 0.082271", \
            "0.080835, 0.08013, 0.079869, 0.080378, 0.081299, 0.081947, 0.082284", \
            "0.095528, 0.092682, 0.089357, 0.086403, 0.08462, 0.084062, 0.083688", \
            "0.12904, 0.12379, 0.11662, 0.10805, 0.099964, 0.094065, 0.090811", \
            "0.20004, 0.19237, 0.18059, 0.16468, 0.14657, 0.12851, 0.11691", \
            "0.34526, 0.33545, 0.3192, 0.29445, 0.26269, 0.22486, 0.1955", \
            "0.63932, 0.62748, 0.60701, 0.57341, 0.5253, 0.45985, 0.40228" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.018729, -0.01734, -0.015712, -0.014262, -0.013315, -0.012724, -0.012465", \
            "-0.015003, -0.015066, -0.014611, -0.01385, -0.013155, -0.012652, -0.012393", \
            "-0.0020475, -0.0045378, -0.0069984, -0.0088379, -0.010017, -0.010778, -0.011144", \
            "0.030079, 0.024479, 0.017287, 0.0097563, 0.0032875, -0.0020604, -0.0050382", \
            "0.10013, 0.091481, 0.078389, 0.061545, 0.044274, 0.02772, 0.01714", \
            "0.24475, 0.23338, 0.2147, 0.18654, 0.1518, 0.11321, 0.08559", \
            "0.53835, 0.52442, 0.50051, 0.46155, 0.40618, 0.33283, 0.27305" \
          );
        }
      }
    }
  }
  cell (edtrak__inv_4) {
    area : 14.9184;
    cell_leakage_power : 1.8524;
    leakage_power () {
      when : "!A";
      value : 3.5114;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.19345;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A) {
      direction : input;
      capacitance : 0.016537;
      rise_capacitance : 0.016539;
      fall_capacitance : 0.016534;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.049121, 0.066819, 0.10192, 0.17075, 0.29832, 0.55227, 0.8904", \
            "0.060986, 0.082293, 0.11599, 0.18366, 0.31073, 0.56439, 0.90241", \
            "0.078958, 0.10436, 0.14585, 0.21355, 0.33842, 0.5905, 0.92772", \
            "0.10724, 0.1402, 0.19125, 0.27313, 0.40002, 0.64786, 0.98202", \
            "0.15147, 0.19522, 0.26229, 0.365, 0.51848, 0.77292, 1.1005", \
            "0.22315, 0.28126, 0.37065, 0.5063, 0.70096, 1.0092, 1.3565", \
            "0.34466, 0.4213, 0.54032, 0.72121, 0.97896, 1.3725, 1.7973" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.037367, 0.06073, 0.11311, 0.21796, 0.41455, 0.80782, 1.3322", \
            "0.051629, 0.070718, 0.11601, 0.21811, 0.41467, 0.80789, 1.3322", \
            "0.070239, 0.095323, 0.13607, 0.22671, 0.41494, 0.80817, 1.3324", \
            "0.10603, 0.13373, 0.18173, 0.26608, 0.43484, 0.80898, 1.3325", \
            "0.16848, 0.20552, 0.26199, 0.35565, 0.51463, 0.8516, 1.3413", \
            "0.27834, 0.32818, 0.40479, 0.51902, 0.69282, 1.0114, 1.4514", \
            "0.48292, 0.54376, 0.64729, 0.80371, 1.0204, 1.3671, 1.7948" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.04508, 0.061013, 0.091976, 0.15234, 0.26427, 0.48727, 0.78427", \
            "0.051143, 0.071559, 0.10312, 0.1629, 0.27458, 0.49743, 0.79438", \
            "0.056386, 0.082452, 0.12326, 0.18694, 0.29716, 0.51907, 0.81546", \
            "0.058503, 0.092256, 0.14504, 0.22666, 0.34719, 0.56574, 0.86011", \
            "0.051741, 0.09552, 0.164, 0.27017, 0.42442, 0.66775, 0.95673", \
            "0.02417, 0.0806, 0.16938, 0.30729, 0.50844, 0.81972, 1.1581", \
            "-0.0494, 0.02306, 0.13793, 0.3174, 0.5794, 0.98586, 1.4193" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.029288, 0.047217, 0.087958, 0.16962, 0.32286, 0.62939, 1.0381", \
            "0.042954, 0.058376, 0.092127, 0.16964, 0.3232, 0.62957, 1.0382", \
            "0.064676, 0.084032, 0.11678, 0.18224, 0.32456, 0.62989, 1.0386", \
            "0.10453, 0.12956, 0.16757, 0.23313, 0.35336, 0.63362, 1.0392", \
            "0.17456, 0.20947, 0.26001, 0.3355, 0.45733, 0.69614, 1.0601", \
            "0.2988, 0.34811, 0.41974, 0.52147, 0.66317, 0.90537, 1.2141", \
            "0.52578, 0.59333, 0.69517, 0.83974, 1.0319, 1.3174, 1.6435" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.27261, 0.27572, 0.28149, 0.28765, 0.29183, 0.29453, 0.29574", \
            "0.29671, 0.29215, 0.28964, 0.29038, 0.29296, 0.29484, 0.29579", \
            "0.35935, 0.34589, 0.3306, 0.31666, 0.30767, 0.30398, 0.30159", \
            "0.49804, 0.47533, 0.4443, 0.40729, 0.37224, 0.34591, 0.33111", \
            "0.7882, 0.7562, 0.70761, 0.6412, 0.56544, 0.48924, 0.4392", \
            "1.3793, 1.3393, 1.2732, 1.1726, 1.043, 0.88636, 0.76427", \
            "2.5725, 2.5247, 2.4427, 2.308, 2.115, 1.8498, 1.6144" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "-0.083511, -0.078402, -0.072361, -0.067344, -0.064144, -0.062217, -0.061375", \
            "-0.066905, -0.068303, -0.067448, -0.065294, -0.063332, -0.061938, -0.061242", \
            "-0.013212, -0.025535, -0.036792, -0.045311, -0.051017, -0.054835, -0.056702", \
            "0.11885, 0.091593, 0.059174, 0.027275, 0.00038793, -0.021596, -0.03393", \
            "0.4055, 0.36454, 0.30352, 0.22996, 0.1592, 0.092877, 0.05078", \
            "0.99475, 0.94295, 0.85674, 0.72778, 0.57815, 0.42219, 0.31221", \
            "2.187, 2.1256, 2.0186, 1.8418, 1.5909, 1.2761, 1.035" \
          );
        }
      }
    }
  }
  cell (edtrak__a21oi_1) {
    area : 14.9184;
    cell_leakage_power : 0.79639;
    leakage_power () {
      when : "!A1 & !A2 & !B1";
      value : 1.4171;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1";
      value : 0.076637;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1";
      value : 2.3665;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & B1";
      value : 0.076637;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1";
      value : 2.1913;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & B1";
      value : 0.076637;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & !B1";
      value : 0.12547;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & B1";
      value : 0.040861;
      related_pg_pin : VPWR;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0057857;
      rise_capacitance : 0.0057731;
      fall_capacitance : 0.0057983;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0056977;
      rise_capacitance : 0.0056905;
      fall_capacitance : 0.0057049;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0059195;
      rise_capacitance : 0.0059208;
      fall_capacitance : 0.0059183;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11929, 0.1434, 0.18918, 0.27742, 0.43979, 0.76194, 1.1904", \
            "0.12556, 0.14924, 0.19495, 0.28378, 0.44686, 0.76965, 1.1985", \
            "0.13541, 0.16114, 0.20695, 0.2944, 0.45702, 0.77979, 1.2087", \
            "0.15253, 0.18021, 0.23015, 0.32243, 0.48176, 0.80127, 1.2282", \
            "0.18021, 0.21419, 0.27371, 0.37563, 0.54418, 0.85865, 1.2783", \
            "0.21841, 0.26125, 0.33585, 0.46147, 0.65788, 0.99273, 1.4099", \
            "0.26144, 0.31668, 0.41307, 0.57399, 0.82071, 1.2226, 1.678" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.097639, 0.12945, 0.19389, 0.32319, 0.5657, 1.0506, 1.6971", \
            "0.099729, 0.13065, 0.1943, 0.32335, 0.56578, 1.0507, 1.6972", \
            "0.11713, 0.144, 0.20219, 0.32552, 0.56618, 1.0509, 1.6973", \
            "0.15872, 0.18466, 0.23674, 0.34702, 0.57539, 1.0514, 1.6975", \
            "0.25269, 0.27612, 0.32289, 0.42435, 0.62501, 1.0727, 1.7014", \
            "0.41638, 0.44553, 0.50118, 0.60248, 0.78619, 1.1824, 1.7623", \
            "0.70252, 0.7378, 0.8086, 0.93738, 1.1431, 1.5097, 2.0265" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11525, 0.13475, 0.17204, 0.24373, 0.37475, 0.63346, 0.97678", \
            "0.12336, 0.14267, 0.17982, 0.25135, 0.38228, 0.64096, 0.98425", \
            "0.14479, 0.16479, 0.20052, 0.27081, 0.4008, 0.65862, 1.0015", \
            "0.17535, 0.19904, 0.24182, 0.31748, 0.44454, 0.69895, 1.0397", \
            "0.21605, 0.24548, 0.29825, 0.38968, 0.53656, 0.79165, 1.1258", \
            "0.26927, 0.30607, 0.37199, 0.48669, 0.66804, 0.97022, 1.3213", \
            "0.34021, 0.38605, 0.4692, 0.61339, 0.84197, 1.2193, 1.641" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11823, 0.14251, 0.19088, 0.28771, 0.46946, 0.83338, 1.3189", \
            "0.11877, 0.1422, 0.1909, 0.288, 0.46969, 0.8335, 1.3189", \
            "0.13862, 0.15844, 0.20051, 0.29055, 0.46994, 0.83381, 1.3191", \
            "0.19074, 0.21108, 0.24893, 0.32456, 0.48423, 0.83456, 1.3196", \
            "0.29156, 0.31443, 0.35477, 0.42986, 0.56751, 0.87505, 1.328", \
            "0.47656, 0.50722, 0.55929, 0.64443, 0.78261, 1.0549, 1.4462", \
            "0.80837, 0.85279, 0.92722, 1.0438, 1.2117, 1.4879, 1.8474" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.13617, 0.158, 0.20066, 0.28428, 0.4395, 0.74865, 1.1603", \
            "0.14354, 0.1654, 0.20816, 0.29218, 0.44766, 0.75704, 1.1688", \
            "0.15685, 0.17962, 0.2218, 0.30481, 0.45999, 0.76897, 1.1805", \
            "0.18134, 0.2055, 0.25091, 0.33695, 0.48819, 0.79361, 1.2031", \
            "0.23063, 0.25913, 0.31088, 0.40259, 0.55983, 0.85847, 1.2596", \
            "0.31325, 0.34847, 0.41187, 0.52231, 0.69965, 1.0113, 1.4068", \
            "0.44659, 0.49112, 0.57136, 0.71011, 0.92923, 1.2941, 1.7157" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.1202, 0.1509, 0.21256, 0.33642, 0.5688, 1.0335, 1.6529", \
            "0.1213, 0.15156, 0.21289, 0.33659, 0.56895, 1.0335, 1.6529", \
            "0.1358, 0.16303, 0.21994, 0.3383, 0.56916, 1.0337, 1.653", \
            "0.17869, 0.20343, 0.25246, 0.35963, 0.57812, 1.0343, 1.6532", \
            "0.27575, 0.29766, 0.34187, 0.43749, 0.62817, 1.0561, 1.6577", \
            "0.45492, 0.48155, 0.53128, 0.62241, 0.79417, 1.1676, 1.7202", \
            "0.77635, 0.81051, 0.87386, 0.98762, 1.1695, 1.508, 1.9922" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.1239, 0.14346, 0.18082, 0.25256, 0.3836, 0.64233, 0.98565", \
            "0.12616, 0.14562, 0.18301, 0.25484, 0.38601, 0.64481, 0.98818", \
            "0.1347, 0.15478, 0.19183, 0.26265, 0.39314, 0.65133, 0.99437", \
            "0.14803, 0.1703, 0.21104, 0.28526, 0.41435, 0.6695, 1.0105", \
            "0.16065, 0.18758, 0.23659, 0.32245, 0.46234, 0.71815, 1.0529", \
            "0.16211, 0.19515, 0.25539, 0.36155, 0.53099, 0.81576, 1.159", \
            "0.13277, 0.17323, 0.24798, 0.38016, 0.59186, 0.94348, 1.3393" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11797, 0.14227, 0.19083, 0.2877, 0.46948, 0.83339, 1.3189", \
            "0.11945, 0.14291, 0.19092, 0.28798, 0.46963, 0.83349, 1.3189", \
            "0.1355, 0.15614, 0.19977, 0.29153, 0.47001, 0.83394, 1.3192", \
            "0.18402, 0.20253, 0.24028, 0.31855, 0.48277, 0.83585, 1.3196", \
            "0.28572, 0.30535, 0.34182, 0.41205, 0.55144, 0.86753, 1.3297", \
            "0.47175, 0.49722, 0.54237, 0.6203, 0.75032, 1.0205, 1.4203", \
            "0.80907, 0.84463, 0.90682, 1.0093, 1.1647, 1.4279, 1.7737" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & !A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b0";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0659, 0.082698, 0.11591, 0.18103, 0.30131, 0.54005, 0.85746", \
            "0.081437, 0.097118, 0.12853, 0.19219, 0.31158, 0.54984, 0.8671", \
            "0.10376, 0.1236, 0.15925, 0.22058, 0.337, 0.57293, 0.8888", \
            "0.14311, 0.16746, 0.209, 0.28087, 0.39711, 0.62683, 0.93846", \
            "0.20723, 0.23921, 0.29266, 0.37973, 0.51602, 0.75017, 1.0527", \
            "0.31359, 0.35624, 0.42715, 0.54111, 0.71065, 0.98651, 1.3074", \
            "0.49704, 0.55377, 0.64819, 0.79995, 1.0234, 1.3712, 1.7521" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.064582, 0.089044, 0.13755, 0.2337, 0.41364, 0.77349, 1.2533", \
            "0.074694, 0.095101, 0.13887, 0.23376, 0.4138, 0.77357, 1.2533", \
            "0.098663, 0.11742, 0.15602, 0.2412, 0.414, 0.77393, 1.2535", \
            "0.13093, 0.15412, 0.19921, 0.27719, 0.43403, 0.77485, 1.2539", \
            "0.19731, 0.22463, 0.27182, 0.35869, 0.50892, 0.81922, 1.2658", \
            "0.31264, 0.34857, 0.41011, 0.50921, 0.66979, 0.97079, 1.3758", \
            "0.51674, 0.56324, 0.6459, 0.77827, 0.97267, 1.2933, 1.6979" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.054572, 0.066406, 0.089376, 0.13403, 0.21628, 0.37963, 0.59691", \
            "0.063875, 0.077725, 0.10058, 0.14474, 0.22683, 0.39006, 0.60733", \
            "0.070979, 0.089066, 0.11942, 0.16887, 0.24966, 0.41202, 0.62875", \
            "0.07288, 0.096822, 0.13693, 0.20148, 0.2981, 0.45946, 0.67431", \
            "0.061118, 0.092523, 0.1455, 0.23116, 0.3575, 0.55559, 0.77302", \
            "0.01856, 0.05964, 0.12891, 0.24119, 0.40898, 0.66872, 0.94635", \
            "-0.09125, -0.03758, 0.05217, 0.19956, 0.41957, 0.76403, 1.1308" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.035752, 0.049897, 0.079362, 0.13806, 0.24797, 0.46793, 0.76125", \
            "0.047886, 0.058635, 0.083259, 0.13813, 0.2481, 0.46815, 0.7614", \
            "0.070587, 0.084049, 0.108, 0.15327, 0.25194, 0.46875, 0.76175", \
            "0.11248, 0.12942, 0.15757, 0.20629, 0.28951, 0.48044, 0.76245", \
            "0.18649, 0.21028, 0.24833, 0.30724, 0.39825, 0.56314, 0.80719", \
            "0.31586, 0.35016, 0.40469, 0.48633, 0.60088, 0.78273, 1.0012", \
            "0.54688, 0.59502, 0.67377, 0.79243, 0.95345, 1.1873, 1.4359" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 & A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.080121, 0.10305, 0.14823, 0.23649, 0.3992, 0.72174, 1.1504", \
            "0.095238, 0.1162, 0.15922, 0.24586, 0.40762, 0.72983, 1.1585", \
            "0.12249, 0.1469, 0.18966, 0.27226, 0.43055, 0.74998, 1.1772", \
            "0.17141, 0.19898, 0.24802, 0.33656, 0.488, 0.79995, 1.2222", \
            "0.25604, 0.29157, 0.35129, 0.45149, 0.61747, 0.91929, 1.33", \
            "0.40223, 0.44912, 0.52751, 0.65418, 0.84686, 1.1797, 1.5811", \
            "0.6621, 0.72467, 0.82873, 0.99592, 1.2437, 1.6369, 2.0899" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.094699, 0.12789, 0.19341, 0.32315, 0.56571, 1.0506, 1.6971", \
            "0.10056, 0.12996, 0.19264, 0.32312, 0.56578, 1.0507, 1.6971", \
            "0.121, 0.14721, 0.20413, 0.32528, 0.56608, 1.051, 1.6973", \
            "0.15086, 0.18355, 0.23986, 0.35066, 0.57469, 1.0513, 1.6976", \
            "0.21243, 0.24403, 0.30423, 0.42331, 0.62826, 1.0722, 1.6982", \
            "0.32797, 0.36618, 0.4342, 0.55292, 0.7695, 1.1824, 1.7649", \
            "0.53142, 0.58039, 0.66824, 0.81392, 1.0393, 1.4622, 2.0096" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.056004, 0.067858, 0.09083, 0.13546, 0.21771, 0.38105, 0.59831", \
            "0.065775, 0.079489, 0.10222, 0.14643, 0.22853, 0.39176, 0.60901", \
            "0.071602, 0.089897, 0.12056, 0.1701, 0.25111, 0.41366, 0.63043", \
            "0.067465, 0.092415, 0.13391, 0.20014, 0.29798, 0.46002, 0.67539", \
            "0.040605, 0.073681, 0.12961, 0.21948, 0.35046, 0.5524, 0.77145", \
            "-0.03499, 0.00882, 0.08256, 0.20213, 0.37926, 0.65006, 0.9348", \
            "-0.21161, -0.15472, -0.05882, 0.09833, 0.33287, 0.69794, 1.0824" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.035508, 0.049959, 0.079319, 0.13803, 0.24793, 0.46792, 0.76126", \
            "0.046763, 0.05769, 0.082674, 0.13797, 0.24811, 0.46812, 0.76134", \
            "0.06892, 0.082669, 0.10683, 0.15252, 0.25161, 0.46848, 0.76188", \
            "0.10998, 0.12763, 0.15652, 0.20583, 0.2892, 0.48036, 0.76255", \
            "0.18476, 0.20928, 0.24832, 0.3085, 0.4003, 0.56465, 0.80784", \
            "0.31849, 0.35333, 0.40903, 0.49218, 0.60817, 0.79097, 1.0085", \
            "0.55574, 0.60652, 0.68837, 0.80888, 0.97167, 1.2079, 1.4578" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 & !A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.10035, 0.12247, 0.16574, 0.25049, 0.40683, 0.71686, 1.1289", \
            "0.11347, 0.13443, 0.17634, 0.25982, 0.41533, 0.72505, 1.137", \
            "0.14373, 0.16622, 0.20532, 0.28552, 0.43793, 0.7452, 1.1558", \
            "0.19481, 0.21948, 0.26527, 0.3483, 0.49446, 0.79479, 1.2006", \
            "0.28468, 0.31549, 0.36963, 0.46391, 0.6226, 0.91291, 1.3076", \
            "0.43649, 0.47697, 0.54751, 0.66549, 0.84931, 1.1696, 1.5565", \
            "0.70025, 0.75378, 0.84748, 1.0031, 1.2389, 1.6184, 2.0564" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11836, 0.14982, 0.21226, 0.3364, 0.56881, 1.0335, 1.6529", \
            "0.12004, 0.14939, 0.21173, 0.33647, 0.56895, 1.0335, 1.6529", \
            "0.13717, 0.16407, 0.22007, 0.33732, 0.56922, 1.0337, 1.6531", \
            "0.17204, 0.20312, 0.25349, 0.36119, 0.57653, 1.0339, 1.6533", \
            "0.23352, 0.26319, 0.32129, 0.4334, 0.63031, 1.0556, 1.6542", \
            "0.35387, 0.38964, 0.45367, 0.56691, 0.77363, 1.168, 1.724", \
            "0.56298, 0.61011, 0.69414, 0.83296, 1.0494, 1.4543, 1.9768" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.058333, 0.070491, 0.094089, 0.13991, 0.22343, 0.38734, 0.60474", \
            "0.069256, 0.082703, 0.10548, 0.15088, 0.23418, 0.39802, 0.61541", \
            "0.078454, 0.095958, 0.12595, 0.17481, 0.25686, 0.41986, 0.63683", \
            "0.082523, 0.10529, 0.14451, 0.20854, 0.30477, 0.46648, 0.68178", \
            "0.069886, 0.098861, 0.14986, 0.2348, 0.36153, 0.56021, 0.7783", \
            "0.01564, 0.05264, 0.11831, 0.22982, 0.39943, 0.66402, 0.94521", \
            "-0.12954, -0.08201, 0.0027, 0.14744, 0.37089, 0.7254, 1.1031" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.050681, 0.065205, 0.094762, 0.15345, 0.26358, 0.48361, 0.77698", \
            "0.0618, 0.073017, 0.098068, 0.1536, 0.26362, 0.48381, 0.7771", \
            "0.089659, 0.10126, 0.12216, 0.16807, 0.267, 0.48428, 0.7775", \
            "0.13922, 0.15272, 0.17733, 0.2231, 0.30474, 0.49559, 0.77814", \
            "0.22692, 0.24533, 0.27729, 0.33069, 0.41796, 0.57934, 0.82276", \
            "0.37803, 0.40475, 0.45053, 0.52351, 0.6311, 0.80811, 1.0227", \
            "0.63773, 0.67822, 0.7455, 0.85228, 1.0033, 1.23, 1.4744" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.184, 0.18608, 0.18849, 0.19067, 0.19218, 0.19315, 0.19358", \
            "0.18168, 0.18314, 0.18539, 0.18823, 0.19057, 0.19225, 0.19305", \
            "0.1864, 0.18633, 0.18667, 0.18776, 0.18977, 0.19167, 0.19263", \
            "0.21208, 0.20936, 0.20573, 0.2018, 0.19871, 0.19741, 0.1966", \
            "0.28288, 0.27703, 0.26771, 0.25498, 0.24097, 0.22794, 0.21937", \
            "0.43998, 0.43134, 0.41637, 0.39283, 0.36244, 0.32644, 0.29909", \
            "0.76342, 0.75271, 0.73327, 0.70004, 0.65071, 0.58153, 0.52143" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.010113, 0.010374, 0.010707, 0.011034, 0.011284, 0.011445, 0.011507", \
            "0.0096742, 0.0097091, 0.0098156, 0.0099649, 0.010133, 0.010297, 0.010364", \
            "0.016457, 0.01551, 0.014272, 0.012969, 0.011886, 0.01108, 0.010674", \
            "0.042411, 0.039383, 0.034886, 0.029226, 0.023635, 0.018657, 0.015805", \
            "0.11067, 0.10471, 0.09491, 0.080885, 0.064907, 0.048455, 0.037749", \
            "0.26369, 0.25485, 0.23919, 0.21383, 0.18004, 0.13973, 0.10998", \
            "0.58369, 0.57239, 0.55156, 0.51526, 0.46053, 0.38298, 0.31638" \
          );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : VPWR;
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.2159, 0.21649, 0.2172, 0.21784, 0.2183, 0.2186, 0.21872", \
            "0.21417, 0.21471, 0.21554, 0.21661, 0.21745, 0.21803, 0.21829", \
            "0.21838, 0.21789, 0.21748, 0.21729, 0.21776, 0.21819, 0.21836", \
            "0.24547, 0.24247, 0.23815, 0.23307, 0.22842, 0.22523, 0.22327", \
            "0.32404, 0.31781, 0.30753, 0.29276, 0.27596, 0.25946, 0.24865", \
            "0.49906, 0.49023, 0.47454, 0.44863, 0.41338, 0.37031, 0.33756", \
            "0.85968, 0.84882, 0.82872, 0.79362, 0.73982, 0.66021, 0.58868" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.010725, 0.01106, 0.011465, 0.011844, 0.012115, 0.012283, 0.012359", \
            "0.0091, 0.0093621, 0.0097624, 0.010219, 0.010614, 0.010931, 0.011069", \
            "0.014826, 0.014164, 0.01334, 0.012522, 0.011886, 0.01141, 0.011181", \
            "0.042026, 0.039093, 0.034792, 0.029429, 0.024164, 0.019435, 0.016654", \
            "0.11719, 0.111, 0.10084, 0.086279, 0.069676, 0.052636, 0.041361", \
            "0.28775, 0.27835, 0.2617, 0.23486, 0.19905, 0.15587, 0.12372", \
            "0.64496, 0.63279, 0.61043, 0.57149, 0.51309, 0.43043, 0.35826" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "!A1 & !A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.12421, 0.12515, 0.12677, 0.12869, 0.13031, 0.13148, 0.13205", \
            "0.13074, 0.13009, 0.12963, 0.12995, 0.13086, 0.1317, 0.13219", \
            "0.14994, 0.14733, 0.14384, 0.14003, 0.13717, 0.13578, 0.13494", \
            "0.19417, 0.18945, 0.18228, 0.1726, 0.16218, 0.15299, 0.14769", \
            "0.28807, 0.28115, 0.2699, 0.25325, 0.23212, 0.20836, 0.19137", \
            "0.48099, 0.47201, 0.45655, 0.43177, 0.39765, 0.35289, 0.31484", \
            "0.87232, 0.86132, 0.84174, 0.80847, 0.75905, 0.6877, 0.62059" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.020188, -0.018697, -0.016684, -0.014641, -0.013098, -0.012059, -0.011575", \
            "-0.016326, -0.015941, -0.015056, -0.013762, -0.012507, -0.011514, -0.011003", \
            "-0.0023826, -0.0040731, -0.0058008, -0.0071909, -0.0080735, -0.0086417, -0.0089298", \
            "0.036517, 0.031037, 0.023936, 0.016483, 0.0096851, 0.0036359, 1.9204e-05", \
            "0.12757, 0.11808, 0.1029, 0.083099, 0.063578, 0.044554, 0.031593", \
            "0.31926, 0.30675, 0.28483, 0.2496, 0.20527, 0.15865, 0.12536", \
            "0.71009, 0.69518, 0.66793, 0.62052, 0.54894, 0.45151, 0.3761" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "!A1 & A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.12338, 0.12452, 0.1263, 0.12839, 0.13013, 0.13139, 0.13198", \
            "0.12869, 0.1283, 0.12824, 0.12904, 0.13016, 0.13127, 0.1319", \
            "0.14543, 0.14323, 0.14027, 0.13717, 0.13535, 0.13433, 0.1339", \
            "0.18428, 0.18012, 0.17381, 0.16538, 0.15646, 0.14895, 0.14433", \
            "0.26703, 0.26077, 0.25069, 0.23596, 0.21741, 0.19671, 0.18143", \
            "0.43767, 0.42918, 0.41488, 0.3926, 0.36265, 0.32292, 0.28883", \
            "0.78451, 0.77389, 0.75519, 0.72416, 0.67965, 0.61649, 0.55666" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.017214, -0.015731, -0.01377, -0.011771, -0.01028, -0.009281, -0.0088193", \
            "-0.013359, -0.012804, -0.011769, -0.010396, -0.0091329, -0.0081646, -0.0076812", \
            "-0.0018909, -0.003001, -0.0039979, -0.0046897, -0.0050874, -0.0053795, -0.0055482", \
            "0.030761, 0.026235, 0.020577, 0.01483, 0.0097369, 0.0050284, 0.002138", \
            "0.10987, 0.10149, 0.088196, 0.071111, 0.054845, 0.039252, 0.028694", \
            "0.27879, 0.26744, 0.2476, 0.21601, 0.17649, 0.13606, 0.10794", \
            "0.62511, 0.61133, 0.5862, 0.54267, 0.47745, 0.38934, 0.32238" \
          );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : VPWR;
        when : "A1 & !A2";
        rise_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.15954, 0.16042, 0.1618, 0.16347, 0.16496, 0.16608, 0.16663", \
            "0.16354, 0.1634, 0.16349, 0.16415, 0.16509, 0.16604, 0.1666", \
            "0.17872, 0.17703, 0.17467, 0.17199, 0.17029, 0.16922, 0.1687", \
            "0.21632, 0.21284, 0.20735, 0.19973, 0.19143, 0.18407, 0.17939", \
            "0.29872, 0.29324, 0.28415, 0.27032, 0.25267, 0.23229, 0.21715", \
            "0.4709, 0.46326, 0.45005, 0.42888, 0.39969, 0.36037, 0.32641", \
            "0.82331, 0.81355, 0.79595, 0.76603, 0.72239, 0.65948, 0.59943" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.017844, -0.016406, -0.014456, -0.012453, -0.010923, -0.0099156, -0.0094499", \
            "-0.013951, -0.013451, -0.012431, -0.011079, -0.0098228, -0.0088324, -0.0083396", \
            "-0.0022088, -0.0032681, -0.0043698, -0.005184, -0.0056484, -0.0059874, -0.0061732", \
            "0.03019, 0.026161, 0.020866, 0.01502, 0.0097109, 0.0047809, 0.0017612", \
            "0.10957, 0.10159, 0.088989, 0.072594, 0.05623, 0.040099, 0.029173", \
            "0.28115, 0.27012, 0.25065, 0.21956, 0.18061, 0.13989, 0.11097", \
            "0.63385, 0.62046, 0.59572, 0.55247, 0.48728, 0.39912, 0.3315" \
          );
        }
      }
    }
  }
  cell (edtrak__tie_1) {
    area : 6.3936;
    cell_leakage_power : 3.1225e-08;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (HI) {
      direction : output;
      function : "1";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (LO) {
      direction : output;
      function : "0";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
  }
}
