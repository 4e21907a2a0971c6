* The cells of bench vco
* sspd_cp, extracted by the project
