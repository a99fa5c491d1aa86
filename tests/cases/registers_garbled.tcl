register CTRL 0x0 rw "Control" {
    field START 0 1 0 "start"
