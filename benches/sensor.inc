* sensor bench model: csens + dsens/2 on p and csens - dsens/2 on n, 2 kOhm in series on the drive
* side and 0.2 pF pads on every pin. The including bench sets .param dsens before this include.
.param csens=2p
Cpad_drive_p drive_p 0 0.2p
Rsens_p drive_p sensor_p 2k
Csens_p sensor_p sense_p {csens + dsens/2}
Cpad_sense_p sense_p 0 0.2p
Cpad_drive_n drive_n 0 0.2p
Rsens_n drive_n sensor_n 2k
Csens_n sensor_n sense_n {csens - dsens/2}
Cpad_sense_n sense_n 0 0.2p
