/* edtrak__tt_025C_3v30, written by edtrak/characterise.py from ngspice runs of the netlists that signoff extract writes */
library (edtrak__tt_025C_3v30) {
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
  nom_temperature : 25;
  nom_voltage : 3.3;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    temperature : 25;
    voltage : 3.3;
  }
  default_operating_conditions : tt_025C_3v30;
  voltage_map (VPWR, 3.3);
  voltage_map (VPB, 3.3);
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
    cell_leakage_power : 0.016814;
    leakage_power () {
      when : "!A";
      value : 0.022717;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.010911;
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
      capacitance : 0.0044738;
      rise_capacitance : 0.0044742;
      fall_capacitance : 0.0044733;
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
            "0.056198, 0.074925, 0.1113, 0.18201, 0.31266, 0.57243, 0.91816", \
            "0.072096, 0.091921, 0.12731, 0.1978, 0.32855, 0.58853, 0.93441", \
            "0.093196, 0.12009, 0.16261, 0.2319, 0.36194, 0.62166, 0.96746", \
            "0.12826, 0.16149, 0.21597, 0.30235, 0.43231, 0.69023, 1.0351", \
            "0.18609, 0.22957, 0.29813, 0.40788, 0.57207, 0.83324, 1.1749", \
            "0.28264, 0.34072, 0.43143, 0.57146, 0.77944, 1.1113, 1.4653", \
            "0.44919, 0.52715, 0.64861, 0.83458, 1.1019, 1.5218, 1.9846" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.038698, 0.063581, 0.11401, 0.21484, 0.40407, 0.7825, 1.2871", \
            "0.050596, 0.069857, 0.11475, 0.21514, 0.40426, 0.78258, 1.2871", \
            "0.069389, 0.093571, 0.13144, 0.21962, 0.40489, 0.78295, 1.2874", \
            "0.094932, 0.12414, 0.17379, 0.25375, 0.41679, 0.78347, 1.2877", \
            "0.14238, 0.1765, 0.23487, 0.33456, 0.48763, 0.81199, 1.2896", \
            "0.22309, 0.26821, 0.33978, 0.45664, 0.64464, 0.95401, 1.3764", \
            "0.36107, 0.42352, 0.51999, 0.66733, 0.88744, 1.2641, 1.6844" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.046857, 0.061455, 0.089425, 0.14369, 0.2441, 0.44401, 0.71022", \
            "0.05445, 0.073356, 0.10223, 0.15648, 0.25702, 0.45702, 0.72328", \
            "0.06028, 0.085101, 0.12444, 0.18377, 0.28386, 0.48365, 0.74981", \
            "0.062383, 0.094852, 0.14612, 0.2263, 0.34021, 0.53861, 0.8041", \
            "0.052765, 0.095926, 0.16362, 0.26821, 0.42074, 0.65268, 0.91617", \
            "0.01575, 0.07293, 0.1625, 0.30094, 0.50057, 0.80947, 1.1365", \
            "-0.08237, -0.00701, 0.11178, 0.29534, 0.56062, 0.9657, 1.3969" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.028786, 0.044437, 0.079902, 0.15095, 0.28405, 0.55038, 0.90559", \
            "0.041481, 0.0546, 0.083644, 0.15101, 0.28433, 0.55053, 0.90571", \
            "0.059469, 0.077794, 0.10714, 0.16294, 0.28539, 0.55086, 0.90617", \
            "0.090424, 0.11326, 0.15055, 0.2118, 0.31452, 0.5552, 0.90639", \
            "0.14262, 0.17368, 0.22133, 0.29673, 0.41355, 0.61813, 0.9289", \
            "0.23036, 0.27415, 0.34031, 0.43772, 0.58062, 0.81476, 1.0827", \
            "0.38087, 0.44267, 0.53648, 0.673, 0.85819, 1.1461, 1.4714" \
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
            "0.038405, 0.039283, 0.040455, 0.041552, 0.042289, 0.042751, 0.042959", \
            "0.039264, 0.039404, 0.039913, 0.040832, 0.041758, 0.042411, 0.042734", \
            "0.042872, 0.042178, 0.041503, 0.04128, 0.041609, 0.042282, 0.042616", \
            "0.051748, 0.050079, 0.048011, 0.045769, 0.044127, 0.043658, 0.04346", \
            "0.071409, 0.06854, 0.064592, 0.059809, 0.054684, 0.050681, 0.048348", \
            "0.11274, 0.10861, 0.10229, 0.093779, 0.084027, 0.073253, 0.065729", \
            "0.19746, 0.19206, 0.18327, 0.17006, 0.15324, 0.1327, 0.11579" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.0104, -0.0094085, -0.008334, -0.0074781, -0.0069506, -0.0066344, -0.0064946", \
            "-0.010125, -0.0096431, -0.0088288, -0.0079344, -0.0072603, -0.0068115, -0.0066048", \
            "-0.0072959, -0.0077222, -0.0078249, -0.0075389, -0.0071241, -0.0067642, -0.0065677", \
            "0.0010621, -0.00065078, -0.0024922, -0.003959, -0.0048559, -0.005392, -0.0056449", \
            "0.020486, 0.017313, 0.013052, 0.0082949, 0.0041429, 0.00066721, -0.0013261", \
            "0.061553, 0.057051, 0.050064, 0.04057, 0.03029, 0.020221, 0.013625", \
            "0.14611, 0.14018, 0.13048, 0.11574, 0.096698, 0.07448, 0.058126" \
          );
        }
      }
    }
  }
  cell (edtrak__inv_4) {
    area : 14.9184;
    cell_leakage_power : 0.052022;
    leakage_power () {
      when : "!A";
      value : 0.071311;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A";
      value : 0.032733;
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
      capacitance : 0.016242;
      rise_capacitance : 0.016246;
      fall_capacitance : 0.016238;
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
            "0.053796, 0.073565, 0.11192, 0.18637, 0.32386, 0.59728, 0.96118", \
            "0.068929, 0.090686, 0.12788, 0.20202, 0.33962, 0.6132, 0.97725", \
            "0.089278, 0.11805, 0.16305, 0.23591, 0.37281, 0.64606, 1.01", \
            "0.12386, 0.15922, 0.21631, 0.30636, 0.44275, 0.71423, 1.0771", \
            "0.18125, 0.22755, 0.29909, 0.41292, 0.58288, 0.85611, 1.2158", \
            "0.27802, 0.33976, 0.43443, 0.57873, 0.79324, 1.1357, 1.5043", \
            "0.44703, 0.52951, 0.65613, 0.84765, 1.1216, 1.5533, 2.03" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.035822, 0.062106, 0.1164, 0.22489, 0.42837, 0.83534, 1.378", \
            "0.048475, 0.068891, 0.11728, 0.22517, 0.42853, 0.83542, 1.378", \
            "0.065011, 0.092293, 0.13381, 0.22933, 0.42866, 0.83559, 1.3782", \
            "0.089517, 0.1213, 0.17542, 0.2627, 0.44005, 0.83629, 1.3786", \
            "0.13535, 0.17275, 0.23509, 0.34226, 0.50846, 0.86186, 1.3795", \
            "0.2132, 0.26311, 0.33934, 0.46335, 0.66392, 0.99932, 1.4606", \
            "0.3478, 0.41569, 0.51893, 0.67301, 0.90479, 1.3048, 1.7579" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.044006, 0.059093, 0.087945, 0.14382, 0.24722, 0.45318, 0.72746", \
            "0.050225, 0.070522, 0.10078, 0.15663, 0.26013, 0.46617, 0.7405", \
            "0.054733, 0.081257, 0.12244, 0.18379, 0.28689, 0.4927, 0.76689", \
            "0.05469, 0.089451, 0.14308, 0.22593, 0.34282, 0.54738, 0.82091", \
            "0.042091, 0.08798, 0.1587, 0.26672, 0.42346, 0.66068, 0.93211", \
            "8e-05, 0.06066, 0.15412, 0.29709, 0.50177, 0.81828, 1.1523", \
            "-0.10636, -0.02649, 0.09732, 0.28643, 0.55832, 0.9726, 1.4137" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "0.026686, 0.042654, 0.079311, 0.15311, 0.29129, 0.56778, 0.93651", \
            "0.038918, 0.053388, 0.083426, 0.15325, 0.29163, 0.56792, 0.93661", \
            "0.056176, 0.0757, 0.10711, 0.16526, 0.29245, 0.56838, 0.93705", \
            "0.086206, 0.11075, 0.14994, 0.21369, 0.32162, 0.57232, 0.93766", \
            "0.13682, 0.17055, 0.22014, 0.2985, 0.4194, 0.63422, 0.95774", \
            "0.22246, 0.27026, 0.33954, 0.43956, 0.58655, 0.82893, 1.1091", \
            "0.36959, 0.43756, 0.53658, 0.67655, 0.86603, 1.1614, 1.4968" \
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
            "0.13686, 0.14027, 0.14498, 0.14931, 0.15211, 0.15383, 0.15457", \
            "0.14093, 0.14109, 0.14301, 0.14657, 0.15009, 0.15253, 0.15371", \
            "0.15552, 0.1522, 0.14924, 0.14819, 0.14955, 0.15195, 0.15318", \
            "0.19078, 0.18334, 0.17465, 0.16548, 0.15886, 0.15702, 0.15615", \
            "0.26788, 0.25561, 0.23916, 0.21966, 0.19921, 0.18339, 0.17427", \
            "0.42813, 0.41107, 0.38535, 0.35089, 0.31186, 0.26944, 0.23984", \
            "0.7553, 0.73335, 0.69801, 0.64524, 0.57859, 0.49735, 0.43085" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.004, 0.012, 0.028, 0.06, 0.12, 0.24, 0.4");
          values ( \
            "-0.046446, -0.042456, -0.038322, -0.035204, -0.033352, -0.03229, -0.031834", \
            "-0.044886, -0.043096, -0.039991, -0.036779, -0.034465, -0.032953, -0.032263", \
            "-0.033249, -0.035423, -0.036067, -0.03521, -0.033895, -0.032779, -0.032193", \
            "-0.00034255, -0.0079978, -0.01574, -0.021708, -0.025416, -0.027776, -0.028951", \
            "0.075148, 0.061406, 0.043415, 0.024316, 0.0079872, -0.0054837, -0.013258", \
            "0.23453, 0.21496, 0.18542, 0.14638, 0.10588, 0.066764, 0.041573", \
            "0.56118, 0.536, 0.49512, 0.43362, 0.35633, 0.26938, 0.2065" \
          );
        }
      }
    }
  }
  cell (edtrak__a21oi_1) {
    area : 14.9184;
    cell_leakage_power : 0.028071;
    leakage_power () {
      when : "!A1 & !A2 & !B1";
      value : 0.036787;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & !A2 & B1";
      value : 0.010913;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & !B1";
      value : 0.047538;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "!A1 & A2 & B1";
      value : 0.010913;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & !B1";
      value : 0.062149;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & !A2 & B1";
      value : 0.010913;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & !B1";
      value : 0.034441;
      related_pg_pin : VPWR;
    }
    leakage_power () {
      when : "A1 & A2 & B1";
      value : 0.010911;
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
      capacitance : 0.0056297;
      rise_capacitance : 0.0056139;
      fall_capacitance : 0.0056454;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0055268;
      rise_capacitance : 0.0055225;
      fall_capacitance : 0.0055312;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0058087;
      rise_capacitance : 0.0058101;
      fall_capacitance : 0.0058073;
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
            "0.12954, 0.15538, 0.20498, 0.30107, 0.47813, 0.82977, 1.2976", \
            "0.14077, 0.16643, 0.21611, 0.31294, 0.4908, 0.84318, 1.3114", \
            "0.15898, 0.18602, 0.23551, 0.33201, 0.51062, 0.86363, 1.3324", \
            "0.1818, 0.21265, 0.26926, 0.37041, 0.54754, 0.90033, 1.3691", \
            "0.22683, 0.26337, 0.32672, 0.43906, 0.62935, 0.97924, 1.4452", \
            "0.3061, 0.35338, 0.433, 0.56417, 0.77358, 1.1506, 1.6145", \
            "0.43658, 0.49924, 0.60434, 0.77395, 1.0281, 1.4479, 1.9546" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.09557, 0.12922, 0.19681, 0.33201, 0.58536, 1.0918, 1.767", \
            "0.09652, 0.1296, 0.19708, 0.3322, 0.5855, 1.0919, 1.767", \
            "0.10871, 0.13807, 0.20064, 0.33276, 0.58595, 1.0921, 1.7672", \
            "0.13817, 0.16863, 0.22626, 0.34805, 0.58944, 1.0923, 1.7674", \
            "0.19449, 0.22251, 0.28119, 0.40091, 0.62486, 1.1039, 1.7676", \
            "0.30459, 0.3344, 0.39177, 0.50781, 0.73031, 1.1757, 1.807", \
            "0.48113, 0.51971, 0.59205, 0.72164, 0.94142, 1.3848, 1.9731" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.10454, 0.12273, 0.15725, 0.22314, 0.34309, 0.57944, 0.89279", \
            "0.11485, 0.13301, 0.16757, 0.23362, 0.35372, 0.59018, 0.9036", \
            "0.13778, 0.15718, 0.19134, 0.25697, 0.37691, 0.6133, 0.92667", \
            "0.1648, 0.18921, 0.23271, 0.30703, 0.42672, 0.66189, 0.97464", \
            "0.1939, 0.22437, 0.27866, 0.37269, 0.52124, 0.7649, 1.075", \
            "0.21906, 0.25795, 0.32717, 0.44574, 0.63231, 0.94243, 1.2856", \
            "0.22605, 0.27578, 0.36492, 0.51749, 0.75571, 1.1442, 1.5814" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.095709, 0.11726, 0.16011, 0.24544, 0.40586, 0.72734, 1.1564", \
            "0.096173, 0.11692, 0.15994, 0.24567, 0.40614, 0.72742, 1.1565", \
            "0.11394, 0.13167, 0.16887, 0.24792, 0.40642, 0.72775, 1.1568", \
            "0.1518, 0.17296, 0.21144, 0.2803, 0.42075, 0.72827, 1.1574", \
            "0.21861, 0.24317, 0.28731, 0.36656, 0.49856, 0.77002, 1.1662", \
            "0.33587, 0.36826, 0.42321, 0.51447, 0.66664, 0.93676, 1.2863", \
            "0.53635, 0.58217, 0.65839, 0.77848, 0.95681, 1.264, 1.6368" \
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
            "0.14781, 0.17154, 0.21785, 0.30891, 0.47812, 0.8152, 1.2641", \
            "0.16063, 0.18441, 0.23092, 0.32238, 0.49191, 0.82925, 1.2783", \
            "0.18202, 0.20604, 0.25254, 0.34403, 0.51398, 0.85155, 1.3008", \
            "0.21061, 0.23878, 0.291, 0.38541, 0.55434, 0.89146, 1.3405", \
            "0.26879, 0.30008, 0.35714, 0.46217, 0.64233, 0.97626, 1.4225", \
            "0.37938, 0.41818, 0.48656, 0.60446, 0.80042, 1.1593, 1.6026", \
            "0.57106, 0.62168, 0.71015, 0.85867, 1.0892, 1.4823, 1.9654" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11606, 0.14833, 0.213, 0.34244, 0.58513, 1.0702, 1.7169", \
            "0.11649, 0.14858, 0.21324, 0.34271, 0.58526, 1.0703, 1.7169", \
            "0.12536, 0.15482, 0.21585, 0.34311, 0.5857, 1.0706, 1.7171", \
            "0.15506, 0.1841, 0.23944, 0.35742, 0.58909, 1.0712, 1.7175", \
            "0.20856, 0.23691, 0.29481, 0.40901, 0.62445, 1.0826, 1.7175", \
            "0.31393, 0.34398, 0.40144, 0.51466, 0.72924, 1.1562, 1.7589", \
            "0.49238, 0.53031, 0.59983, 0.72346, 0.93739, 1.3646, 1.9282" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11314, 0.13131, 0.1658, 0.23166, 0.35157, 0.5879, 0.90124", \
            "0.11884, 0.13707, 0.17176, 0.23792, 0.35807, 0.59456, 0.90799", \
            "0.13066, 0.15, 0.18537, 0.25144, 0.37172, 0.60837, 0.92183", \
            "0.14533, 0.16742, 0.20766, 0.27979, 0.40176, 0.63779, 0.95092", \
            "0.15677, 0.18428, 0.23345, 0.31833, 0.45634, 0.70147, 1.0128", \
            "0.15017, 0.18527, 0.24808, 0.35579, 0.52402, 0.80598, 1.1403", \
            "0.09723, 0.14219, 0.22297, 0.3621, 0.57919, 0.93024, 1.3216" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.095555, 0.11721, 0.16001, 0.24546, 0.40586, 0.72733, 1.1564", \
            "0.09652, 0.11735, 0.15998, 0.24564, 0.40613, 0.72745, 1.1565", \
            "0.10899, 0.12793, 0.16706, 0.24841, 0.40659, 0.72794, 1.1568", \
            "0.14176, 0.16054, 0.19743, 0.27076, 0.41815, 0.72963, 1.1574", \
            "0.20738, 0.22758, 0.2651, 0.33793, 0.47329, 0.75896, 1.1671", \
            "0.32359, 0.34952, 0.39484, 0.4737, 0.61022, 0.8798, 1.2471", \
            "0.5189, 0.55643, 0.61903, 0.72151, 0.87812, 1.1536, 1.5127" \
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
            "0.072519, 0.091273, 0.12788, 0.19903, 0.32995, 0.58942, 0.93428", \
            "0.089178, 0.10662, 0.14205, 0.21263, 0.34359, 0.60334, 0.94844", \
            "0.11534, 0.13807, 0.17594, 0.24434, 0.37391, 0.63307, 0.97797", \
            "0.15689, 0.18436, 0.23265, 0.31319, 0.44063, 0.6968, 1.0401", \
            "0.22882, 0.26322, 0.32161, 0.42119, 0.5768, 0.83349, 1.1718", \
            "0.35141, 0.39698, 0.47241, 0.59536, 0.78633, 1.1032, 1.4517", \
            "0.56577, 0.62634, 0.72662, 0.88779, 1.1275, 1.5156, 1.9566" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.064585, 0.090086, 0.14048, 0.24066, 0.42822, 0.8033, 1.3033", \
            "0.071253, 0.092937, 0.14017, 0.24081, 0.42843, 0.8034, 1.3034", \
            "0.094661, 0.11305, 0.15393, 0.24393, 0.42895, 0.8038, 1.3035", \
            "0.11671, 0.14463, 0.19414, 0.27492, 0.44045, 0.80425, 1.304", \
            "0.16273, 0.19235, 0.24805, 0.34811, 0.50576, 0.83297, 1.3064", \
            "0.24702, 0.28302, 0.34571, 0.45714, 0.64519, 0.96503, 1.3927", \
            "0.39047, 0.43851, 0.52022, 0.65195, 0.86202, 1.2387, 1.676" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.052229, 0.063338, 0.084668, 0.12587, 0.20161, 0.35193, 0.55189", \
            "0.0621, 0.075653, 0.097536, 0.13869, 0.21463, 0.36511, 0.56514", \
            "0.069364, 0.087573, 0.11799, 0.16587, 0.24142, 0.39175, 0.59179", \
            "0.071316, 0.095493, 0.13575, 0.20053, 0.29515, 0.44673, 0.64609", \
            "0.058595, 0.090997, 0.14481, 0.23068, 0.35708, 0.55244, 0.75836", \
            "0.01128, 0.05441, 0.12637, 0.24143, 0.40984, 0.66954, 0.94639", \
            "-0.11308, -0.05539, 0.04072, 0.19441, 0.42079, 0.76779, 1.1336" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.032185, 0.044593, 0.071068, 0.12384, 0.2227, 0.4205, 0.68428", \
            "0.043998, 0.053278, 0.075054, 0.12399, 0.22296, 0.42069, 0.68443", \
            "0.062961, 0.076301, 0.098873, 0.13898, 0.2264, 0.42094, 0.68509", \
            "0.095175, 0.11186, 0.14041, 0.18828, 0.26328, 0.4325, 0.68517", \
            "0.14999, 0.17271, 0.20976, 0.26911, 0.36182, 0.51323, 0.72895", \
            "0.24162, 0.27418, 0.32604, 0.40533, 0.5199, 0.70812, 0.91501", \
            "0.39712, 0.44278, 0.51839, 0.63146, 0.78701, 1.0207, 1.2811" \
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
            "0.088042, 0.1136, 0.16344, 0.26018, 0.43799, 0.79024, 1.2584", \
            "0.1032, 0.12713, 0.17552, 0.27171, 0.44963, 0.80241, 1.2709", \
            "0.13386, 0.161, 0.2071, 0.30057, 0.47701, 0.8291, 1.2975", \
            "0.18096, 0.21364, 0.27126, 0.3677, 0.53947, 0.88806, 1.3546", \
            "0.26563, 0.30427, 0.3723, 0.49113, 0.67758, 1.0176, 1.4781", \
            "0.41444, 0.46447, 0.54859, 0.6894, 0.91645, 1.2961, 1.7462", \
            "0.67941, 0.74565, 0.85602, 1.0345, 1.3063, 1.7661, 2.2935" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.093545, 0.12821, 0.19654, 0.33198, 0.58537, 1.0918, 1.767", \
            "0.096304, 0.12765, 0.19626, 0.3322, 0.58546, 1.0919, 1.767", \
            "0.11595, 0.14376, 0.2031, 0.33148, 0.58587, 1.0922, 1.7672", \
            "0.14012, 0.17813, 0.23665, 0.35316, 0.58883, 1.0927, 1.7675", \
            "0.17853, 0.21691, 0.29085, 0.41951, 0.63652, 1.1022, 1.7675", \
            "0.25976, 0.30161, 0.37804, 0.52236, 0.76668, 1.2021, 1.8105", \
            "0.40228, 0.45512, 0.54673, 0.70153, 0.96857, 1.4557, 2.0385" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.053433, 0.064542, 0.08586, 0.12703, 0.20276, 0.35306, 0.55302", \
            "0.063935, 0.077312, 0.098998, 0.14017, 0.21603, 0.36651, 0.56651", \
            "0.071039, 0.089318, 0.11972, 0.16737, 0.24291, 0.39332, 0.59328", \
            "0.070069, 0.094877, 0.13596, 0.20152, 0.29631, 0.44803, 0.64753", \
            "0.049066, 0.082714, 0.1386, 0.22723, 0.35591, 0.55251, 0.75894", \
            "-0.01774, 0.02772, 0.10345, 0.22403, 0.39832, 0.66412, 0.94357", \
            "-0.1822, -0.12116, -0.01989, 0.14239, 0.37983, 0.74047, 1.1163" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.031823, 0.044584, 0.071038, 0.12388, 0.22275, 0.42052, 0.68427", \
            "0.042941, 0.052393, 0.074469, 0.12386, 0.22292, 0.42067, 0.68443", \
            "0.061657, 0.075028, 0.097685, 0.13805, 0.22604, 0.42106, 0.68508", \
            "0.093665, 0.11052, 0.1394, 0.18739, 0.26237, 0.43224, 0.68539", \
            "0.14876, 0.1721, 0.20985, 0.26973, 0.36216, 0.5131, 0.72901", \
            "0.24207, 0.27554, 0.32901, 0.4095, 0.52473, 0.71149, 0.91721", \
            "0.40023, 0.44864, 0.52664, 0.64231, 0.7996, 1.0342, 1.2927" \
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
            "0.11042, 0.13486, 0.18245, 0.27515, 0.44582, 0.78402, 1.2335", \
            "0.12412, 0.14775, 0.1945, 0.28682, 0.45763, 0.79632, 1.2461", \
            "0.1578, 0.18055, 0.22525, 0.31551, 0.48515, 0.8231, 1.2729", \
            "0.20977, 0.23905, 0.29147, 0.38172, 0.54717, 0.88205, 1.33", \
            "0.29908, 0.33335, 0.39608, 0.50739, 0.68419, 1.0111, 1.4532", \
            "0.45575, 0.4989, 0.57491, 0.70689, 0.92328, 1.2878, 1.7203", \
            "0.72941, 0.78623, 0.88505, 1.0514, 1.3102, 1.7522, 2.2617" \
          );
        }
        rise_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.11494, 0.14774, 0.21283, 0.34246, 0.58514, 1.0702, 1.7169", \
            "0.11424, 0.14684, 0.21281, 0.34259, 0.58529, 1.0703, 1.7169", \
            "0.12995, 0.15807, 0.21656, 0.34229, 0.58564, 1.0706, 1.717", \
            "0.16115, 0.19436, 0.24776, 0.3608, 0.58797, 1.0708, 1.7174", \
            "0.19973, 0.23684, 0.30595, 0.42616, 0.63478, 1.0808, 1.7173", \
            "0.28308, 0.32244, 0.39505, 0.53275, 0.76594, 1.182, 1.7632", \
            "0.43117, 0.48082, 0.56672, 0.71546, 0.97217, 1.4382, 1.995" \
          );
        }
        cell_fall (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.054823, 0.066042, 0.087609, 0.12935, 0.206, 0.35764, 0.55817", \
            "0.06598, 0.079136, 0.10073, 0.14243, 0.21921, 0.37105, 0.57164", \
            "0.074744, 0.092562, 0.12253, 0.16973, 0.24609, 0.39776, 0.59836", \
            "0.077675, 0.10138, 0.14137, 0.20604, 0.30022, 0.45254, 0.65252", \
            "0.065499, 0.096799, 0.15014, 0.23633, 0.36336, 0.55845, 0.76419", \
            "0.01777, 0.05786, 0.12769, 0.24249, 0.41225, 0.67385, 0.9513", \
            "-0.11828, -0.06626, 0.02497, 0.17707, 0.40545, 0.75839, 1.1295" \
          );
        }
        fall_transition (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.044669, 0.057514, 0.084172, 0.13711, 0.23608, 0.43397, 0.69776", \
            "0.055604, 0.065435, 0.087657, 0.13708, 0.23624, 0.43417, 0.69791", \
            "0.080339, 0.091493, 0.11095, 0.15142, 0.23942, 0.43436, 0.69833", \
            "0.11968, 0.13324, 0.15833, 0.20246, 0.27583, 0.44555, 0.69868", \
            "0.18655, 0.2043, 0.23576, 0.29008, 0.37779, 0.52643, 0.74216", \
            "0.29704, 0.32221, 0.36586, 0.43712, 0.54553, 0.72739, 0.93031", \
            "0.47901, 0.51641, 0.58002, 0.68147, 0.82778, 1.0545, 1.309" \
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
            "0.093653, 0.094635, 0.095829, 0.096935, 0.097705, 0.098197, 0.098421", \
            "0.092037, 0.092876, 0.094116, 0.095641, 0.09684, 0.097708, 0.098127", \
            "0.091419, 0.091841, 0.092616, 0.093856, 0.095487, 0.096817, 0.097527", \
            "0.095121, 0.094778, 0.094455, 0.094427, 0.095022, 0.096335, 0.097084", \
            "0.11109, 0.1094, 0.10706, 0.10435, 0.10187, 0.1005, 0.0998", \
            "0.15297, 0.14973, 0.14449, 0.13715, 0.12908, 0.12067, 0.115", \
            "0.24288, 0.23836, 0.23054, 0.2181, 0.2017, 0.18143, 0.16539" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0044001, 0.0045959, 0.0048278, 0.0050237, 0.0051745, 0.0052656, 0.0053051", \
            "0.0033067, 0.0035083, 0.0038029, 0.0041251, 0.0043871, 0.0045744, 0.0046678", \
            "0.0037934, 0.0037636, 0.0038205, 0.0039495, 0.0041143, 0.0042698, 0.0043522", \
            "0.0091704, 0.0085128, 0.0076462, 0.0066922, 0.0059061, 0.0052929, 0.0049854", \
            "0.026174, 0.024427, 0.021744, 0.018231, 0.014611, 0.011227, 0.0091802", \
            "0.067177, 0.064191, 0.059086, 0.051343, 0.041942, 0.031766, 0.024841", \
            "0.15583, 0.15168, 0.14419, 0.13167, 0.11398, 0.091218, 0.073415" \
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
            "0.10959, 0.10991, 0.11027, 0.11062, 0.11086, 0.11102, 0.11108", \
            "0.1086, 0.10892, 0.10938, 0.10998, 0.11041, 0.11072, 0.11086", \
            "0.10807, 0.10826, 0.10856, 0.10902, 0.10977, 0.1103, 0.11056", \
            "0.11143, 0.11106, 0.11054, 0.11012, 0.11001, 0.11049, 0.11065", \
            "0.12815, 0.12651, 0.12404, 0.1209, 0.11779, 0.11557, 0.11418", \
            "0.17318, 0.17011, 0.16488, 0.15703, 0.14778, 0.13789, 0.13109", \
            "0.26973, 0.26561, 0.25823, 0.24579, 0.2282, 0.20518, 0.1866" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "0.0049653, 0.0051475, 0.0053542, 0.0055281, 0.0056411, 0.005712, 0.005741", \
            "0.0035046, 0.0037711, 0.0041279, 0.0045027, 0.004781, 0.0049838, 0.0050786", \
            "0.0033049, 0.0034288, 0.0036537, 0.0039671, 0.0042718, 0.0045291, 0.0046649", \
            "0.0080055, 0.0075106, 0.0069068, 0.006275, 0.0057667, 0.0053859, 0.0051782", \
            "0.02523, 0.023604, 0.021089, 0.017844, 0.014511, 0.011397, 0.0094954", \
            "0.068753, 0.065725, 0.060605, 0.052892, 0.043529, 0.033362, 0.026389", \
            "0.1637, 0.15938, 0.15164, 0.13879, 0.12077, 0.097508, 0.079089" \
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
            "0.063124, 0.064004, 0.065279, 0.066652, 0.067738, 0.06849, 0.06885", \
            "0.063766, 0.063986, 0.064552, 0.065652, 0.066889, 0.067903, 0.06845", \
            "0.0679, 0.067325, 0.06671, 0.066414, 0.066797, 0.067688, 0.068226", \
            "0.078597, 0.077167, 0.075135, 0.072703, 0.070648, 0.06981, 0.069536", \
            "0.10253, 0.10001, 0.096302, 0.091283, 0.085435, 0.080172, 0.076911", \
            "0.1533, 0.14955, 0.14353, 0.13499, 0.12439, 0.11174, 0.10214", \
            "0.25794, 0.25292, 0.24443, 0.23121, 0.21368, 0.19113, 0.1713" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.011583, -0.010527, -0.0092031, -0.0079644, -0.007097, -0.0065444, -0.0062931", \
            "-0.011571, -0.010905, -0.0098243, -0.0085248, -0.0074263, -0.0066297, -0.0062413", \
            "-0.0089911, -0.009051, -0.0088102, -0.0081455, -0.0073039, -0.0065516, -0.0061365", \
            "1.9066e-05, -0.0012489, -0.0026609, -0.0038269, -0.0044894, -0.0047716, -0.0048843", \
            "0.022854, 0.020047, 0.016011, 0.011311, 0.0070003, 0.0033351, 0.0010325", \
            "0.073054, 0.068737, 0.061722, 0.051665, 0.040399, 0.028961, 0.021235", \
            "0.17742, 0.17169, 0.16178, 0.14597, 0.12471, 0.099138, 0.079984" \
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
            "0.062989, 0.063902, 0.065206, 0.066609, 0.067711, 0.06848, 0.06884", \
            "0.0633, 0.063604, 0.064302, 0.06553, 0.066784, 0.067846, 0.068411", \
            "0.066825, 0.066379, 0.065942, 0.065859, 0.066566, 0.067454, 0.068064", \
            "0.076242, 0.075005, 0.073232, 0.071188, 0.069595, 0.0691, 0.068968", \
            "0.097232, 0.09504, 0.091813, 0.08733, 0.082343, 0.077885, 0.075073", \
            "0.14191, 0.1385, 0.13318, 0.12578, 0.11649, 0.1053, 0.09682", \
            "0.23453, 0.22978, 0.22192, 0.21006, 0.19489, 0.17494, 0.15731" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.010174, -0.0091239, -0.0078303, -0.0066203, -0.0057783, -0.0052445, -0.005008", \
            "-0.0099904, -0.0092622, -0.0081351, -0.0068525, -0.0057883, -0.0050313, -0.0046702", \
            "-0.0079753, -0.0078098, -0.0073186, -0.0064839, -0.0055659, -0.0048092, -0.0044094", \
            "-0.00067596, -0.0015838, -0.0024621, -0.0030555, -0.0032698, -0.0032731, -0.0032713", \
            "0.018877, 0.016503, 0.013173, 0.0094642, 0.0062183, 0.0034602, 0.001731", \
            "0.062937, 0.059124, 0.052927, 0.044169, 0.034573, 0.025149, 0.018831", \
            "0.15539, 0.15018, 0.14119, 0.12692, 0.10796, 0.085543, 0.069135" \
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
            "0.081297, 0.081993, 0.082984, 0.084121, 0.085082, 0.085779, 0.086109", \
            "0.081087, 0.08141, 0.082042, 0.083111, 0.084201, 0.085171, 0.085696", \
            "0.08391, 0.08364, 0.083363, 0.083351, 0.08402, 0.084818, 0.085379", \
            "0.092675, 0.091702, 0.090217, 0.088451, 0.08697, 0.086505, 0.08633", \
            "0.11315, 0.11134, 0.10851, 0.10439, 0.099685, 0.095372, 0.092573", \
            "0.15764, 0.15471, 0.14997, 0.14306, 0.13408, 0.12312, 0.11469", \
            "0.2511, 0.24687, 0.23965, 0.22844, 0.21366, 0.19392, 0.17627" \
          );
        }
        fall_power (table_7x7) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.001, 0.003, 0.007, 0.015, 0.03, 0.06, 0.1");
          values ( \
            "-0.010485, -0.0094557, -0.0081662, -0.0069466, -0.006087, -0.0055491, -0.0053093", \
            "-0.010316, -0.009609, -0.0084834, -0.0072036, -0.006132, -0.0053593, -0.0049925", \
            "-0.0082054, -0.0080722, -0.0076205, -0.0068073, -0.0059069, -0.0051441, -0.0047377", \
            "-0.00074001, -0.0016155, -0.0025494, -0.0032193, -0.0034627, -0.0035528, -0.0035713", \
            "0.018981, 0.016721, 0.013484, 0.0097345, 0.0063197, 0.0034093, 0.0015877", \
            "0.06366, 0.059962, 0.053908, 0.045243, 0.035542, 0.025842, 0.019263", \
            "0.15768, 0.15263, 0.14381, 0.12962, 0.11062, 0.087914, 0.071091" \
          );
        }
      }
    }
  }
  cell (edtrak__tie_1) {
    area : 6.3936;
    cell_leakage_power : -2.1181e-07;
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
