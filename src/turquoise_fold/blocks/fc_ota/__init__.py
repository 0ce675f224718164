"""fc_ota, the wide-swing folded-cascode OTA with slew clamps and the bias network that feeds it."""
