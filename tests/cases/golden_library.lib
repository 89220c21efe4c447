library (exgp_golden) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (exgp_INVx2_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20");
    index_2 ("0.72, 2.88");
  }
  lu_table_template (exgp_XNOR2xp5_ASAP7_75t_R) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("0.36, 1.44");
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.600000;
      rise_capacitance : 0.590000;
      fall_capacitance : 0.610000;
      max_transition : 20;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.88;
      max_transition : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 20");
          index_2 ("0.72, 2.88");
          values ( \
            "0.0000, 1.2346", \
            "10.0000, 11.2346" \
          );
        }
        rise_transition (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 20");
          index_2 ("0.72, 2.88");
          values ( \
            "1.0000, 2.2346", \
            "11.0000, 12.2346" \
          );
        }
        cell_fall (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 20");
          index_2 ("0.72, 2.88");
          values ( \
            "2.0000, 3.2346", \
            "12.0000, 13.2346" \
          );
        }
        fall_transition (exgp_INVx2_ASAP7_75t_R) {
          index_1 ("5, 20");
          index_2 ("0.72, 2.88");
          values ( \
            "3.0000, 4.2346", \
            "13.0000, 14.2346" \
          );
        }
      }
    }
  }
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.08748;
    pg_pin (VDD) {
      voltage_name : "VDD";
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : "VSS";
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.400000;
      rise_capacitance : 0.398765;
      fall_capacitance : 0.401235;
      max_transition : 20;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.400000;
      rise_capacitance : 0.398765;
      fall_capacitance : 0.401235;
      max_transition : 20;
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B) + (A * B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.44;
      max_transition : 20;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "100.0000, 101.2346", \
            "110.0000, 111.2346", \
            "120.0000, 121.2346" \
          );
        }
        rise_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "101.0000, 102.2346", \
            "111.0000, 112.2346", \
            "121.0000, 122.2346" \
          );
        }
        cell_fall (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "102.0000, 103.2346", \
            "112.0000, 113.2346", \
            "122.0000, 123.2346" \
          );
        }
        fall_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "103.0000, 104.2346", \
            "113.0000, 114.2346", \
            "123.0000, 124.2346" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "200.0000, 201.2346", \
            "210.0000, 211.2346", \
            "220.0000, 221.2346" \
          );
        }
        rise_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "201.0000, 202.2346", \
            "211.0000, 212.2346", \
            "221.0000, 222.2346" \
          );
        }
        cell_fall (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "202.0000, 203.2346", \
            "212.0000, 213.2346", \
            "222.0000, 223.2346" \
          );
        }
        fall_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "203.0000, 204.2346", \
            "213.0000, 214.2346", \
            "223.0000, 224.2346" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "300.0000, 301.2346", \
            "310.0000, 311.2346", \
            "320.0000, 321.2346" \
          );
        }
        rise_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "301.0000, 302.2346", \
            "311.0000, 312.2346", \
            "321.0000, 322.2346" \
          );
        }
        cell_fall (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "302.0000, 303.2346", \
            "312.0000, 313.2346", \
            "322.0000, 323.2346" \
          );
        }
        fall_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "303.0000, 304.2346", \
            "313.0000, 314.2346", \
            "323.0000, 324.2346" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "400.0000, 401.2346", \
            "410.0000, 411.2346", \
            "420.0000, 421.2346" \
          );
        }
        rise_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "401.0000, 402.2346", \
            "411.0000, 412.2346", \
            "421.0000, 422.2346" \
          );
        }
        cell_fall (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "402.0000, 403.2346", \
            "412.0000, 413.2346", \
            "422.0000, 423.2346" \
          );
        }
        fall_transition (exgp_XNOR2xp5_ASAP7_75t_R) {
          index_1 ("5, 10, 20");
          index_2 ("0.36, 1.44");
          values ( \
            "403.0000, 404.2346", \
            "413.0000, 414.2346", \
            "423.0000, 424.2346" \
          );
        }
      }
    }
  }
}
