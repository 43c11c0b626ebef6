* trim word at mid code
Vtrim0 trim0 0 {vdd*1}
Vtrim1 trim1 0 {vdd*1}
Vtrim2 trim2 0 {vdd*1}
Vtrim3 trim3 0 {vdd*1}
Vtrim4 trim4 0 {vdd*1}
Vtrim5 trim5 0 {vdd*1}
Vtrim6 trim6 0 {vdd*1}
Vtrim7 trim7 0 {vdd*1}
Vtrim8 trim8 0 {vdd*1}
Vtrim9 trim9 0 {vdd*1}
Vtrim10 trim10 0 {vdd*1}
Vtrim11 trim11 0 {vdd*1}
Vtrim12 trim12 0 {vdd*1}
Vtrim13 trim13 0 {vdd*1}
Vtrim14 trim14 0 {vdd*1}
Vtrim15 trim15 0 {vdd*1}
Vtrim16 trim16 0 {vdd*1}
Vtrim17 trim17 0 {vdd*1}
Vtrim18 trim18 0 {vdd*1}
Vtrim19 trim19 0 {vdd*1}
Vtrim20 trim20 0 {vdd*1}
Vtrim21 trim21 0 {vdd*1}
Vtrim22 trim22 0 {vdd*1}
Vtrim23 trim23 0 {vdd*1}
Vtrim24 trim24 0 {vdd*1}
Vtrim25 trim25 0 {vdd*1}
Vtrim26 trim26 0 {vdd*1}
Vtrim27 trim27 0 {vdd*1}
Vtrim28 trim28 0 {vdd*1}
Vtrim29 trim29 0 {vdd*1}
Vtrim30 trim30 0 {vdd*1}
Vtrim31 trim31 0 {vdd*1}
Vtrim32 trim32 0 {vdd*0}
Vtrim33 trim33 0 {vdd*0}
Vtrim34 trim34 0 {vdd*0}
Vtrim35 trim35 0 {vdd*0}
Vtrim36 trim36 0 {vdd*0}
Vtrim37 trim37 0 {vdd*0}
Vtrim38 trim38 0 {vdd*0}
Vtrim39 trim39 0 {vdd*0}
Vtrim40 trim40 0 {vdd*0}
Vtrim41 trim41 0 {vdd*0}
Vtrim42 trim42 0 {vdd*0}
Vtrim43 trim43 0 {vdd*0}
Vtrim44 trim44 0 {vdd*0}
Vtrim45 trim45 0 {vdd*0}
Vtrim46 trim46 0 {vdd*0}
Vtrim47 trim47 0 {vdd*0}
Vtrim48 trim48 0 {vdd*0}
Vtrim49 trim49 0 {vdd*0}
Vtrim50 trim50 0 {vdd*0}
Vtrim51 trim51 0 {vdd*0}
Vtrim52 trim52 0 {vdd*0}
Vtrim53 trim53 0 {vdd*0}
Vtrim54 trim54 0 {vdd*0}
Vtrim55 trim55 0 {vdd*0}
Vtrim56 trim56 0 {vdd*0}
Vtrim57 trim57 0 {vdd*0}
Vtrim58 trim58 0 {vdd*0}
Vtrim59 trim59 0 {vdd*0}
Vtrim60 trim60 0 {vdd*0}
Vtrim61 trim61 0 {vdd*0}
Vtrim62 trim62 0 {vdd*0}
