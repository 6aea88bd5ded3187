* rx_core, extracted by Magic
