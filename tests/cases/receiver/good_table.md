| figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| window_lo | 61 | 59 | 61 | 59 | 61 |
| window_hi | 66 | 66 | 66 | 66 | 66 |
| code | 63 | 62 | 63 | 62 | 63 |
| dc_step_mv | 10.49 | 10.49 | 10.49 | 10.49 | 10.49 |
| pulse_gain | 3.241 | 3.241 | 3.241 | 3.241 | 3.241 |
| dac_step_mv | 3.24 | 3.24 | 3.24 | 3.24 | 3.24 |
| static_pos_mv | 11.32 | 11.32 | 11.32 | 11.32 | 11.32 |
| static_neg_mv | 8.09 | 8.09 | 8.09 | 8.09 | 8.09 |
| threshold_pos_mv | 10.27 | 16.80 | 10.27 | 16.80 | 10.27 |
| threshold_neg_mv | 9.73 | 9.73 | 9.73 | 9.73 | 9.73 |
| latency_pos_ps | 236.8 | 236.8 | 236.8 | 236.8 | 236.8 |
| latency_neg_ps | 251.2 | 248.1 | 251.2 | 248.1 | 251.2 |
| threshold_ui_pos_mv | 11.56 | 11.56 | 11.56 | 11.56 | 11.56 |
| threshold_ui_neg_mv | 10.00 | 10.00 | 10.00 | 10.00 | 10.00 |
| loss_pos_mv | 1.30 | 1.30 | 1.30 | 1.30 | 1.30 |
| loss_neg_mv | 0.266 | 0.266 | 0.266 | 0.266 | 0.266 |
| wide_fires_pos | 1 | 1 | 1 | 1 | 1 |
| wide_fires_neg | 1 | 1 | 1 | 1 | 1 |
| wide_wrong_fires | 0 | 2 | 0 | 2 | 0 |
| wander_mv | -1.00 | -1.00 | -1.00 | -1.00 | -1.00 |
| node_gp_gn_pos_mv | 15.18 | 15.18 | 15.18 | 15.18 | 15.18 |
| node_gp_gn_pos_ps | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| node_ap_an_pos_mv | 61.71 | 61.71 | 61.71 | 61.71 | 61.71 |
| node_ap_an_pos_ps | 102.5 | 102.5 | 102.5 | 102.5 | 102.5 |
| node_ofp_ofn_pos_mv | 54.03 | 54.03 | 54.03 | 54.03 | 54.03 |
| node_ofp_ofn_pos_ps | 97.5 | 97.5 | 97.5 | 97.5 | 97.5 |
| node_xp_pos_mv | -1199.87 | -1199.87 | -1199.87 | -1199.87 | -1199.87 |
| node_xp_pos_ps | 212.4 | 212.4 | 212.4 | 212.4 | 212.4 |
| node_q_pos_mv | 1199.99 | 1199.99 | 1199.99 | 1199.99 | 1199.99 |
| node_q_pos_ps | 236.8 | 236.8 | 236.8 | 236.8 | 236.8 |
| node_gp_gn_neg_mv | -15.18 | -15.18 | -15.18 | -15.18 | -15.18 |
| node_gp_gn_neg_ps | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| node_ap_an_neg_mv | -61.75 | -61.75 | -61.75 | -61.75 | -61.75 |
| node_ap_an_neg_ps | 102.5 | 102.5 | 102.5 | 102.5 | 102.5 |
| node_ofp_ofn_neg_mv | -54.05 | -54.05 | -54.05 | -54.05 | -54.05 |
| node_ofp_ofn_neg_ps | 97.5 | 97.5 | 97.5 | 97.5 | 97.5 |
| node_xp_neg_mv | -0.0282 | -0.0282 | -0.0282 | -0.0282 | -0.0282 |
| node_xp_neg_ps | 123.6 | 123.6 | 123.6 | 123.6 | 123.6 |
| node_q_neg_mv | -1199.99 | -1199.99 | -1199.99 | -1199.99 | -1199.99 |
| node_q_neg_ps | 251.2 | 251.2 | 251.2 | 251.2 | 251.2 |
| cpu_s | 43 | 65 | 43 | 65 | 43 |

notes:
  tt: the 17 mV opposite pulse left its latch quiet 2 times
  ff: the 17 mV opposite pulse left its latch quiet 2 times
  ff_hot: the 17 mV opposite pulse left its latch quiet 2 times
