* extracted core stand-in
