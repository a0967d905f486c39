.param wire=1
