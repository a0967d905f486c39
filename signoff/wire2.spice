.param wire=2
