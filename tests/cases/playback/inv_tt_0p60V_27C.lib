/* The playback's hand-written case: sg13g2_inv_1 at tt_0p60V_27C with its
   voltage groups and six noise tables on 7 widths (0.5, 0.75, 1, 1.5, 2, 3 and
   4 tau, tau 263.3 ps) and 19 heights. The tables were printed by
   `build/playback_tables tt_0p60V_27C 0.5,0.75,1,1.5,2,3,4
   0.1,0.2,0.3,0.4,0.5,0.55,0.6,0.65,0.7,0.75,0.8,0.825,0.85,0.875,0.9,0.925,0.95,0.975,1 0.00338408`
   (one command line) from direct ngspice decks. The voltage groups and the
   load of one sg13g2_inv_1 input (0.00338408 pF) were copied from the library
   that `build/nadir liberty --corner tt_0p60V_27C -j 2` wrote, and the rest
   was written by hand. */
library (playback_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_voltage : 0.6;
  noise_lut_template (noise_template_7) {
    variable_1 : input_noise_width;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
    index_2 ("0.00338408");
  }
  propagation_lut_template (propagation_template_7x19) {
    variable_1 : input_noise_width;
    variable_2 : input_noise_height;
    variable_3 : total_output_net_capacitance;
    index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
    index_2 ("0.06, 0.12, 0.18, 0.24, 0.3, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57, 0.585, 0.6");
    index_3 ("0.00338408");
  }
  input_voltage (sg13g2_inv_1_A) {
    vil : 0.282168;
    vih : 0.347237;
    vimin : 0;
    vimax : 0.6;
  }
  output_voltage (sg13g2_inv_1_Y) {
    vol : 0.015172;
    voh : 0.584639;
    vomin : 0;
    vomax : 0.6;
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      input_voltage : sg13g2_inv_1_A;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      output_voltage : sg13g2_inv_1_Y;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        noise_immunity_low (noise_template_7) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.00338408");
          values ("0.577252", "0.546648", "0.527326", "0.502264", "0.485676", "0.46393", "0.44961");
        }
        propagated_noise_height_low (propagation_template_7x19) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.06, 0.12, 0.18, 0.24, 0.3, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57, 0.585, 0.6");
          index_3 ("0.00338408");
          values ("0.0123073", \
                  "0.0223775", \
                  "0.0264536", \
                  "0.0245253", \
                  "0.0212439", \
                  "0.0206668", \
                  "0.0218148", \
                  "0.0260763", \
                  "0.0356822", \
                  "0.0534964", \
                  "0.0827618", \
                  "0.102839", \
                  "0.127208", \
                  "0.156351", \
                  "0.190688", \
                  "0.230518", \
                  "0.275988", \
                  "0.327008", \
                  "0.382805", \
                  "0.0110359", \
                  "0.0216714", \
                  "0.0276382", \
                  "0.0267636", \
                  "0.0234879", \
                  "0.0229605", \
                  "0.0246004", \
                  "0.0304277", \
                  "0.0438235", \
                  "0.0695274", \
                  "0.113195", \
                  "0.143567", \
                  "0.180475", \
                  "0.224316", \
                  "0.275208", \
                  "0.332893", \
                  "0.39579", \
                  "0.459531", \
                  "0.517908", \
                  "0.0096978", \
                  "0.0200309", \
                  "0.0272883", \
                  "0.0277462", \
                  "0.0250011", \
                  "0.0247046", \
                  "0.0268987", \
                  "0.0342028", \
                  "0.051241", \
                  "0.0849634", \
                  "0.143485", \
                  "0.184241", \
                  "0.23326", \
                  "0.290425", \
                  "0.354857", \
                  "0.422772", \
                  "0.486338", \
                  "0.538469", \
                  "0.576508", \
                  "0.0075607", \
                  "0.0164504", \
                  "0.0246879", \
                  "0.0275063", \
                  "0.0262995", \
                  "0.026646", \
                  "0.0299363", \
                  "0.039945", \
                  "0.0641156", \
                  "0.11595", \
                  "0.206715", \
                  "0.267283", \
                  "0.336823", \
                  "0.410552", \
                  "0.476334", \
                  "0.524764", \
                  "0.557088", \
                  "0.579651", \
                  "0.602156", \
                  "0.006079", \
                  "0.0137881", \
                  "0.0220407", \
                  "0.0258514", \
                  "0.0261309", \
                  "0.0271278", \
                  "0.0313924", \
                  "0.0438542", \
                  "0.0782641", \
                  "0.152166", \
                  "0.272356", \
                  "0.347752", \
                  "0.423982", \
                  "0.484126", \
                  "0.523112", \
                  "0.549892", \
                  "0.580042", \
                  "0.638889", \
                  "0.681454", \
                  "0.0043881", \
                  "0.0105539", \
                  "0.0184599", \
                  "0.0233722", \
                  "0.0242781", \
                  "0.0261521", \
                  "0.0327659", \
                  "0.0553803", \
                  "0.115643", \
                  "0.228815", \
                  "0.388752", \
                  "0.455344", \
                  "0.494917", \
                  "0.522658", \
                  "0.582631", \
                  "0.658234", \
                  "0.683419", \
                  "0.689147", \
                  "0.691836", \
                  "0.0034563", \
                  "0.0086423", \
                  "0.0159962", \
                  "0.0218919", \
                  "0.0234603", \
                  "0.0262498", \
                  "0.0368135", \
                  "0.0724589", \
                  "0.156387", \
                  "0.302242", \
                  "0.450556", \
                  "0.484838", \
                  "0.517403", \
                  "0.615456", \
                  "0.669471", \
                  "0.678587", \
                  "0.681422", \
                  "0.683586", \
                  "0.685521");
        }
        propagated_noise_width_low (propagation_template_7x19) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.06, 0.12, 0.18, 0.24, 0.3, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57, 0.585, 0.6");
          index_3 ("0.00338408");
          values ("0.0350649", \
                  "0.0323064", \
                  "0.0277433", \
                  "0.0224084", \
                  "0.0179354", \
                  "0.0166141", \
                  "0.0163754", \
                  "0.0176806", \
                  "0.0207794", \
                  "0.0254806", \
                  "0.0316739", \
                  "0.0354567", \
                  "0.03981", \
                  "0.0448127", \
                  "0.0505538", \
                  "0.0570912", \
                  "0.0643497", \
                  "0.0721395", \
                  "0.0818507", \
                  "0.0467204", \
                  "0.0436792", \
                  "0.0374581", \
                  "0.0299491", \
                  "0.0240729", \
                  "0.0224442", \
                  "0.0222848", \
                  "0.0242636", \
                  "0.0288913", \
                  "0.0364291", \
                  "0.0471897", \
                  "0.0538538", \
                  "0.0614224", \
                  "0.0699279", \
                  "0.0791445", \
                  "0.0909963", \
                  "0.108824", \
                  "0.125589", \
                  "0.140516", \
                  "0.0584424", \
                  "0.0555501", \
                  "0.0478658", \
                  "0.0376194", \
                  "0.0298757", \
                  "0.0278953", \
                  "0.0278782", \
                  "0.0307989", \
                  "0.0378235", \
                  "0.0497935", \
                  "0.0665055", \
                  "0.0763452", \
                  "0.0868946", \
                  "0.100031", \
                  "0.122766", \
                  "0.144391", \
                  "0.164659", \
                  "0.183324", \
                  "0.201064", \
                  "0.0824476", \
                  "0.0803287", \
                  "0.0711428", \
                  "0.0548873", \
                  "0.0420966", \
                  "0.0391824", \
                  "0.0398084", \
                  "0.0462031", \
                  "0.0614987", \
                  "0.0846857", \
                  "0.111497", \
                  "0.138065", \
                  "0.169113", \
                  "0.198786", \
                  "0.228308", \
                  "0.257645", \
                  "0.286013", \
                  "0.313598", \
                  "0.345617", \
                  "0.107207", \
                  "0.104317", \
                  "0.0950221", \
                  "0.0751135", \
                  "0.0562995", \
                  "0.0523361", \
                  "0.0544341", \
                  "0.0670562", \
                  "0.0915694", \
                  "0.124519", \
                  "0.190571", \
                  "0.228876", \
                  "0.266951", \
                  "0.30723", \
                  "0.34807", \
                  "0.386225", \
                  "0.428166", \
                  "0.456731", \
                  "0.48135", \
                  "0.156224", \
                  "0.150211", \
                  "0.140217", \
                  "0.116606", \
                  "0.0904822", \
                  "0.0855316", \
                  "0.092709", \
                  "0.117851", \
                  "0.161845", \
                  "0.263318", \
                  "0.372448", \
                  "0.43408", \
                  "0.500243", \
                  "0.561018", \
                  "0.612379", \
                  "0.648538", \
                  "0.686754", \
                  "0.719934", \
                  "0.747052", \
                  "0.205458", \
                  "0.19626", \
                  "0.184616", \
                  "0.158582", \
                  "0.126637", \
                  "0.122255", \
                  "0.136587", \
                  "0.178289", \
                  "0.27635", \
                  "0.432385", \
                  "0.590002", \
                  "0.681533", \
                  "0.763659", \
                  "0.808146", \
                  "0.859133", \
                  "0.910272", \
                  "0.951875", \
                  "0.985266", \
                  "1.01233");
        }
        noise_immunity_high (noise_template_7) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.00338408");
          values ("0.564688", "0.532427", "0.512318", "0.486713", "0.469938", "0.44813", "0.433663");
        }
        propagated_noise_height_high (propagation_template_7x19) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.06, 0.12, 0.18, 0.24, 0.3, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57, 0.585, 0.6");
          index_3 ("0.00338408");
          values ("0.0107952", \
                  "0.0183899", \
                  "0.0193907", \
                  "0.0169291", \
                  "0.015849", \
                  "0.0169742", \
                  "0.0203132", \
                  "0.0276224", \
                  "0.0415608", \
                  "0.0654262", \
                  "0.102538", \
                  "0.126934", \
                  "0.155614", \
                  "0.188845", \
                  "0.226852", \
                  "0.269738", \
                  "0.317404", \
                  "0.369466", \
                  "0.42476", \
                  "0.0097071", \
                  "0.0182256", \
                  "0.0206145", \
                  "0.0182785", \
                  "0.0169821", \
                  "0.0183872", \
                  "0.0228006", \
                  "0.0328337", \
                  "0.052684", \
                  "0.0877855", \
                  "0.143239", \
                  "0.179879", \
                  "0.223038", \
                  "0.272886", \
                  "0.329156", \
                  "0.390792", \
                  "0.454402", \
                  "0.513891", \
                  "0.56366", \
                  "0.0085367", \
                  "0.0172068", \
                  "0.0208835", \
                  "0.0191458", \
                  "0.0180192", \
                  "0.0197816", \
                  "0.0252231", \
                  "0.0378607", \
                  "0.0636432", \
                  "0.110222", \
                  "0.184247", \
                  "0.233221", \
                  "0.29044", \
                  "0.355103", \
                  "0.424137", \
                  "0.489707", \
                  "0.543652", \
                  "0.582142", \
                  "0.606347", \
                  "0.00664132", \
                  "0.0145996", \
                  "0.0198994", \
                  "0.0197083", \
                  "0.0193792", \
                  "0.0218835", \
                  "0.0292236", \
                  "0.0468984", \
                  "0.0856178", \
                  "0.157107", \
                  "0.269024", \
                  "0.340715", \
                  "0.418176", \
                  "0.487932", \
                  "0.538328", \
                  "0.569829", \
                  "0.589507", \
                  "0.604498", \
                  "0.624679", \
                  "0.00537733", \
                  "0.0126142", \
                  "0.0184349", \
                  "0.0192766", \
                  "0.0198894", \
                  "0.023077", \
                  "0.0321235", \
                  "0.0563458", \
                  "0.11118", \
                  "0.20757", \
                  "0.354041", \
                  "0.436213", \
                  "0.500618", \
                  "0.540559", \
                  "0.56553", \
                  "0.586391", \
                  "0.628956", \
                  "0.670236", \
                  "0.695518", \
                  "0.00394296", \
                  "0.0100157", \
                  "0.0165262", \
                  "0.017941", \
                  "0.0194999", \
                  "0.0242193", \
                  "0.039569", \
                  "0.081732", \
                  "0.166618", \
                  "0.310817", \
                  "0.474473", \
                  "0.516325", \
                  "0.544748", \
                  "0.600307", \
                  "0.662639", \
                  "0.686561", \
                  "0.693652", \
                  "0.697012", \
                  "0.699521", \
                  "0.00313829", \
                  "0.00837819", \
                  "0.0151401", \
                  "0.0173959", \
                  "0.0197188", \
                  "0.0269672", \
                  "0.0508615", \
                  "0.110258", \
                  "0.223802", \
                  "0.40284", \
                  "0.509097", \
                  "0.550909", \
                  "0.640266", \
                  "0.675394", \
                  "0.682679", \
                  "0.685713", \
                  "0.688078", \
                  "0.690203", \
                  "0.692151");
        }
        propagated_noise_width_high (propagation_template_7x19) {
          index_1 ("0.131669, 0.197504, 0.263339, 0.395008, 0.526678, 0.790016, 1.05336");
          index_2 ("0.06, 0.12, 0.18, 0.24, 0.3, 0.33, 0.36, 0.39, 0.42, 0.45, 0.48, 0.495, 0.51, 0.525, 0.54, 0.555, 0.57, 0.585, 0.6");
          index_3 ("0.00338408");
          values ("0.0332243", \
                  "0.0290588", \
                  "0.0229436", \
                  "0.0173202", \
                  "0.0141854", \
                  "0.0140075", \
                  "0.0151451", \
                  "0.0179748", \
                  "0.0226465", \
                  "0.0291658", \
                  "0.0377975", \
                  "0.043013", \
                  "0.0488579", \
                  "0.0553028", \
                  "0.0622606", \
                  "0.0696421", \
                  "0.0773712", \
                  "0.0867668", \
                  "0.0986925", \
                  "0.0451514", \
                  "0.0401658", \
                  "0.031506", \
                  "0.0235749", \
                  "0.019273", \
                  "0.0191487", \
                  "0.0210316", \
                  "0.0255112", \
                  "0.033052", \
                  "0.0440798", \
                  "0.0587821", \
                  "0.0673559", \
                  "0.0764213", \
                  "0.0857918", \
                  "0.0993494", \
                  "0.11591", \
                  "0.131538", \
                  "0.145482", \
                  "0.157597", \
                  "0.0572255", \
                  "0.0519911", \
                  "0.0406142", \
                  "0.0298536", \
                  "0.0243394", \
                  "0.024336", \
                  "0.0271132", \
                  "0.0337659", \
                  "0.0453496", \
                  "0.0621786", \
                  "0.0832069", \
                  "0.0941655", \
                  "0.110971", \
                  "0.132145", \
                  "0.15219", \
                  "0.171037", \
                  "0.188169", \
                  "0.20463", \
                  "0.22071", \
                  "0.0818221", \
                  "0.0769961", \
                  "0.0612686", \
                  "0.0434497", \
                  "0.0348694", \
                  "0.035374", \
                  "0.0410486", \
                  "0.0546705", \
                  "0.0768114", \
                  "0.105273", \
                  "0.151824", \
                  "0.1807", \
                  "0.208105", \
                  "0.235506", \
                  "0.263111", \
                  "0.290526", \
                  "0.316292", \
                  "0.344543", \
                  "0.37054", \
                  "0.106331", \
                  "0.100781", \
                  "0.0837277", \
                  "0.0592912", \
                  "0.0468832", \
                  "0.0485014", \
                  "0.0591555", \
                  "0.0811354", \
                  "0.1138", \
                  "0.164825", \
                  "0.240677", \
                  "0.275717", \
                  "0.313773", \
                  "0.353539", \
                  "0.391134", \
                  "0.431908", \
                  "0.462135", \
                  "0.48569", \
                  "0.506449", \
                  "0.154395", \
                  "0.146036", \
                  "0.127548", \
                  "0.0951445", \
                  "0.0770175", \
                  "0.0825745", \
                  "0.103735", \
                  "0.143725", \
                  "0.217274", \
                  "0.33258", \
                  "0.43936", \
                  "0.5051", \
                  "0.566724", \
                  "0.619088", \
                  "0.656786", \
                  "0.693613", \
                  "0.725306", \
                  "0.75142", \
                  "0.772972", \
                  "0.202909", \
                  "0.191104", \
                  "0.1715", \
                  "0.132299", \
                  "0.110692", \
                  "0.121666", \
                  "0.156443", \
                  "0.217707", \
                  "0.382905", \
                  "0.507885", \
                  "0.684226", \
                  "0.76629", \
                  "0.814743", \
                  "0.869703", \
                  "0.919005", \
                  "0.958822", \
                  "0.990927", \
                  "1.01711", \
                  "1.03872");
        }
      }
    }
  }
}
