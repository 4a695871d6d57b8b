/* yokecells__tt_025C_1v80: written by yokechar (char/) from spec/yokecells.yaml and the cells' .char files.
   Model section tt, 25 C, 1.8 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("energy_template_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 11.2608000000;
        cell_leakage_power : 0.0152249117;
        leakage_power () {
            value : 0.0126223300;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0178372100;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0153171100;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0128248600;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0174319200;
            when : "A&!B&Q";
        }
        leakage_power () {
            value : 0.0153160400;
            when : "A&B&Q";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0048226583;
            rise_capacitance : 0.0048375833;
            fall_capacitance : 0.0048077333;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048039472;
            rise_capacitance : 0.0047886778;
            fall_capacitance : 0.0048192167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0129889980, 0.0131114916, 0.0133427052, 0.0137139732, 0.0141520320, 0.0144937440, 0.0146970000", \
                           "0.0127407240, 0.0128618316, 0.0130914252, 0.0134643132, 0.0139147920, 0.0142730640, 0.0144792000", \
                           "0.0124875000, 0.0126003996, 0.0128129652, 0.0131624532, 0.0136131120, 0.0140135040, 0.0142578000", \
                           "0.0119989080, 0.0120943656, 0.0122776452, 0.0125934732, 0.0130484520, 0.0135406440, 0.0139104000", \
                           "0.0113881500, 0.0114659676, 0.0116177652, 0.0118887732, 0.0123136920, 0.0128595240, 0.0133830000", \
                           "0.0109974600, 0.0110572236, 0.0111755052, 0.0113932332, 0.0117538920, 0.0122712840, 0.0128700000", \
                           "0.0112576860, 0.0112989096, 0.0113830452, 0.0115447932, 0.0118289520, 0.0122693040, 0.0128520000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0306018000, 0.0307130400, 0.0309225600, 0.0312528600, 0.0316256400, 0.0319057200, 0.0320722200", \
                           "0.0303957000, 0.0305082000, 0.0307206000, 0.0310539600, 0.0314335800, 0.0317217600, 0.0318891600", \
                           "0.0301784400, 0.0302862600, 0.0304972200, 0.0308260800, 0.0312132600, 0.0315109800, 0.0316803600", \
                           "0.0299725200, 0.0300740400, 0.0302722200, 0.0305857800, 0.0309726000, 0.0312895800, 0.0314749800", \
                           "0.0296924400, 0.0297822600, 0.0299541600, 0.0302488200, 0.0306439200, 0.0310240800, 0.0312827400", \
                           "0.0293176800, 0.0293929200, 0.0295365600, 0.0297968400, 0.0301906800, 0.0306482400, 0.0310343400", \
                           "0.0295360200, 0.0295858800, 0.0296904600, 0.0298917000, 0.0302311800, 0.0306946800, 0.0311770800");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0146022300, 0.0147266496, 0.0149636052, 0.0153501732, 0.0158136120, 0.0161720640, 0.0163728000", \
                           "0.0144700200, 0.0145934496, 0.0148293252, 0.0152200332, 0.0157048920, 0.0160901640, 0.0162936000", \
                           "0.0141816420, 0.0142964136, 0.0145136052, 0.0148767732, 0.0153583920, 0.0157958640, 0.0160470000", \
                           "0.0135124020, 0.0136027836, 0.0137768652, 0.0140820732, 0.0145417320, 0.0150747840, 0.0154944000", \
                           "0.0126579600, 0.0127298736, 0.0128711052, 0.0131269932, 0.0135421920, 0.0141053040, 0.0146844000", \
                           "0.0121944240, 0.0122479236, 0.0123545052, 0.0125545932, 0.0128950920, 0.0134016840, 0.0140184000", \
                           "0.0126713520, 0.0127066176, 0.0127796652, 0.0129237732, 0.0131841720, 0.0136022040, 0.0141804000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0300574800, 0.0301728600, 0.0303876000, 0.0307314000, 0.0311194800, 0.0314125200, 0.0315793800", \
                           "0.0296791200, 0.0297954000, 0.0300128400, 0.0303604200, 0.0307598400, 0.0310588200, 0.0312287400", \
                           "0.0291958200, 0.0293058000, 0.0295182000, 0.0298593000, 0.0302625000, 0.0305686800, 0.0307432800", \
                           "0.0287357400, 0.0288369000, 0.0290341800, 0.0293490000, 0.0297412200, 0.0300681000, 0.0302637600", \
                           "0.0283527000, 0.0284353200, 0.0285987600, 0.0288766800, 0.0292631400, 0.0296595000, 0.0299453400", \
                           "0.0281682000, 0.0282324600, 0.0283635000, 0.0286032600, 0.0289807200, 0.0294449400, 0.0298659600", \
                           "0.0289387800, 0.0289787400, 0.0290655000, 0.0292426200, 0.0295583400, 0.0300114000, 0.0305055000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1174385000, 0.1226939000, 0.1337369000, 0.1566743000, 0.2042259000, 0.3042151000, 0.5184340000", \
                           "0.1216376000, 0.1268870000, 0.1379245000, 0.1608670000, 0.2084654000, 0.3085142000, 0.5227243000", \
                           "0.1304515000, 0.1356681000, 0.1466421000, 0.1694939000, 0.2170896000, 0.3173070000, 0.5316724000", \
                           "0.1494129000, 0.1545638000, 0.1654158000, 0.1881184000, 0.2357082000, 0.3362885000, 0.5511766000", \
                           "0.1840994000, 0.1892683000, 0.2001143000, 0.2227324000, 0.2703277000, 0.3710815000, 0.5865814000", \
                           "0.2310214000, 0.2363531000, 0.2474244000, 0.2702036000, 0.3175805000, 0.4181913000, 0.6339737000", \
                           "0.2733022000, 0.2792055000, 0.2911276000, 0.3147716000, 0.3624205000, 0.4626537000, 0.6781595000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512078100, 0.0572364900, 0.0704578800, 0.0995472100, 0.1635156000, 0.3032923000, 0.6071301000", \
                           "0.0511979300, 0.0572400600, 0.0704579700, 0.0995437700, 0.1635040000, 0.3032686000, 0.6070887000", \
                           "0.0512061400, 0.0572566900, 0.0704738000, 0.0995598900, 0.1635083000, 0.3032662000, 0.6070832000", \
                           "0.0513958900, 0.0574095900, 0.0706003700, 0.0996368300, 0.1635322000, 0.3032634000, 0.6070786000", \
                           "0.0528102900, 0.0586715700, 0.0716589900, 0.1004203000, 0.1639361000, 0.3034173000, 0.6070961000", \
                           "0.0568825400, 0.0624775600, 0.0748495700, 0.1025697000, 0.1649328000, 0.3037077000, 0.6073268000", \
                           "0.0675302500, 0.0724699600, 0.0835360900, 0.1089938000, 0.1685570000, 0.3051209000, 0.6077072000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1944405000, 0.1983234000, 0.2060342000, 0.2205705000, 0.2469124000, 0.2951934000, 0.3895592000", \
                           "0.1990597000, 0.2029483000, 0.2106736000, 0.2252384000, 0.2516211000, 0.2999345000, 0.3943155000", \
                           "0.2105047000, 0.2143757000, 0.2220763000, 0.2366241000, 0.2630162000, 0.3113538000, 0.4057480000", \
                           "0.2367742000, 0.2406188000, 0.2482705000, 0.2627537000, 0.2891134000, 0.3374700000, 0.4318860000", \
                           "0.2968848000, 0.3007041000, 0.3083178000, 0.3227759000, 0.3491947000, 0.3977048000, 0.4922599000", \
                           "0.4172336000, 0.4213823000, 0.4296102000, 0.4451006000, 0.4730081000, 0.5231916000, 0.6189342000", \
                           "0.6291111000, 0.6340208000, 0.6436926000, 0.6616462000, 0.6931524000, 0.7475436000, 0.8466230000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0422202200, 0.0447956500, 0.0502737200, 0.0617966900, 0.0859242100, 0.1373071000, 0.2509454000", \
                           "0.0422164000, 0.0447975600, 0.0502715500, 0.0617966400, 0.0859138600, 0.1372975000, 0.2509381000", \
                           "0.0422187800, 0.0448004100, 0.0502726300, 0.0617959000, 0.0859125400, 0.1372929000, 0.2509361000", \
                           "0.0422369600, 0.0448213800, 0.0503026400, 0.0618283700, 0.0859363900, 0.1372945000, 0.2509340000", \
                           "0.0425036800, 0.0450885000, 0.0505770000, 0.0620952000, 0.0861123800, 0.1373726000, 0.2509498000", \
                           "0.0484755900, 0.0510109300, 0.0563965300, 0.0676567900, 0.0911150300, 0.1412335000, 0.2529371000", \
                           "0.0624666000, 0.0650548200, 0.0704698200, 0.0816348600, 0.1044820000, 0.1526286000, 0.2606877000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1177730000, 0.1230375000, 0.1341144000, 0.1571236000, 0.2047971000, 0.3048818000, 0.5191242000", \
                           "0.1222500000, 0.1275133000, 0.1385770000, 0.1615985000, 0.2093464000, 0.3095230000, 0.5237484000", \
                           "0.1323943000, 0.1376186000, 0.1486125000, 0.1715175000, 0.2192421000, 0.3196203000, 0.5340270000", \
                           "0.1551876000, 0.1603201000, 0.1711349000, 0.1937998000, 0.2414112000, 0.3421661000, 0.5572668000", \
                           "0.1938656000, 0.1990066000, 0.2098189000, 0.2324618000, 0.2801321000, 0.3809248000, 0.5966358000", \
                           "0.2416271000, 0.2468322000, 0.2576924000, 0.2801992000, 0.3274056000, 0.4281422000, 0.6443491000", \
                           "0.2818065000, 0.2875421000, 0.2990860000, 0.3220522000, 0.3689470000, 0.4688000000, 0.6843523000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512575400, 0.0572876200, 0.0705132600, 0.0996022400, 0.1635732000, 0.3033608000, 0.6072125000", \
                           "0.0512525400, 0.0572814500, 0.0704926200, 0.0995772400, 0.1635437000, 0.3033207000, 0.6071553000", \
                           "0.0512478000, 0.0572960300, 0.0705113400, 0.0995951200, 0.1635431000, 0.3033027000, 0.6071250000", \
                           "0.0514143600, 0.0574337100, 0.0706278600, 0.0996704500, 0.1635637000, 0.3032949000, 0.6071123000", \
                           "0.0529504700, 0.0588503900, 0.0720212000, 0.1007691000, 0.1642384000, 0.3034405000, 0.6071244000", \
                           "0.0569941200, 0.0625098500, 0.0748007900, 0.1025372000, 0.1651380000, 0.3043378000, 0.6079062000", \
                           "0.0687663700, 0.0734311800, 0.0839904000, 0.1088834000, 0.1682816000, 0.3052446000, 0.6082918000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1929462000, 0.1968741000, 0.2046636000, 0.2193146000, 0.2457832000, 0.2941653000, 0.3886025000", \
                           "0.1955912000, 0.1995080000, 0.2072872000, 0.2219423000, 0.2484347000, 0.2968397000, 0.3912780000", \
                           "0.2043123000, 0.2081919000, 0.2159123000, 0.2305024000, 0.2569609000, 0.3053641000, 0.3998022000", \
                           "0.2299527000, 0.2337949000, 0.2414435000, 0.2559288000, 0.2823122000, 0.3307112000, 0.4251640000", \
                           "0.2961549000, 0.2999588000, 0.3075447000, 0.3219673000, 0.3483706000, 0.3969147000, 0.4915258000", \
                           "0.4330085000, 0.4371762000, 0.4453612000, 0.4606470000, 0.4882726000, 0.5384292000, 0.6342673000", \
                           "0.6559769000, 0.6612452000, 0.6715017000, 0.6900886000, 0.7215065000, 0.7746160000, 0.8724794000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0423054700, 0.0448736500, 0.0503542600, 0.0618811500, 0.0859863000, 0.1373851000, 0.2510453000", \
                           "0.0422851000, 0.0448572800, 0.0503289100, 0.0618558800, 0.0859654300, 0.1373520000, 0.2509985000", \
                           "0.0422759700, 0.0448622900, 0.0503356200, 0.0618459300, 0.0859602900, 0.1373406000, 0.2509830000", \
                           "0.0423053100, 0.0448876100, 0.0503820100, 0.0619102700, 0.0859883200, 0.1373506000, 0.2509799000", \
                           "0.0425579400, 0.0451502600, 0.0506512500, 0.0621778600, 0.0862158900, 0.1374515000, 0.2510032000", \
                           "0.0510924000, 0.0533478800, 0.0582007100, 0.0687237600, 0.0916744300, 0.1417392000, 0.2533229000", \
                           "0.0710009100, 0.0733669100, 0.0781887300, 0.0877734900, 0.1076186000, 0.1528296000, 0.2603512000");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
    }
}
