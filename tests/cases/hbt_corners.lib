* hbt corner sections for the model card reader
.lib hbt_case
.param vbic_cje = 1.0
.param vbic_rcx = '0.5*3'
.include hbt_card.lib
.endl hbt_case

.lib hbt_norcx
.param vbic_cje = 1.0
.include hbt_card.lib
.endl hbt_norcx

.lib hbt_nocard
.param vbic_rcx = 1.0
.endl hbt_nocard
